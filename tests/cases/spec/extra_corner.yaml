corners:
  - {name: tt_125c, process: tt, vdd: 1.8, temp: 125}
