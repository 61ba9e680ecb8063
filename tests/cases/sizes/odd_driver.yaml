cell: threshold_detector
driver_stages: 5
devices: {}
