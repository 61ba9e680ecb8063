rows:
  - {name: offset_sigma, samples: 39}
