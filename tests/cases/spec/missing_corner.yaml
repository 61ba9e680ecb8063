corners:
  - {name: sf_n40c, drop: true}
