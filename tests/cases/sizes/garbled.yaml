cell: threshold_detector
devices: {mp_tail: [w: 1
