supply_v: 1.8
