rows:
  - {name: systematic_offset, min: -3.5}
