rows:
  - {name: delay_20mv, max: "1.5"}
