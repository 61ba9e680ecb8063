- cell: threshold_detector
- kit: sky130
