rows:
  - {name: area, remove: [max]}
