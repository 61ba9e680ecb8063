rows:
  - {name: delay_20mv, typ: 1.0}
