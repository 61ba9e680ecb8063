rows:
  - {name: range_error, stretch: false}
