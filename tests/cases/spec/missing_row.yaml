rows:
  - {name: dispersion, drop: true}
