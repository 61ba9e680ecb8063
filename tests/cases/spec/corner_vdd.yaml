corners:
  - {name: ff_27c, vdd: 1.62}
