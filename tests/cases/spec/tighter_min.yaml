rows:
  - {name: systematic_offset, min: -2.5}
