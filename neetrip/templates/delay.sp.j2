* {{ title }}
.lib {{ library }} {{ section }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}
.option klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vth vth 0 {{ vth }}
Vin vin 0 dc {{ vcm }} sin({{ vcm }} {{ amplitude }} {{ frequency }} {{ start }})
Xdut vin vth out vdd vss {{ cell }}
{% for line in load %}{{ line }}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
save vin out load
tran {{ step }} {{ stop }} 0 {{ transient_max }}
wrdata {{ case }}.txt v(vin) v(load)
quit
.endc
.end
