cell: threshold_detector
rows: [delay_20mv, {name: dispersion, max: 400
corners:
  - tt_27c
