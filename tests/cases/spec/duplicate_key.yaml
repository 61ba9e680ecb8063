kit: sky130
kit: sky130
