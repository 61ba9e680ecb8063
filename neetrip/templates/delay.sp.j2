* {{ title }}
.lib {{ library }} {{ section }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}
.option klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vth vth 0 {{ vth }}
Vin vin 0 dc {{ vcm }} sin({{ vcm }} {{ cases[0].amplitude }} {{ cases[0].frequency }} {{ start }})
Xdut vin vth out vdd vss {{ cell }}
{% for line in load %}{{ line }}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
option {{ transient_options }}
save vin out load
{% for case in cases %}{% if not loop.first %}alter @vin[sin] = [ {{ vcm }} {{ case.amplitude }} {{ case.frequency }} {{ start }} ]
{% endif %}tran {{ step }} {{ case.stop }} 0 {{ transient_max }}
wrdata {{ case.name }}.txt v(vin) v(load)
{% if not loop.last %}destroy all
{% endif %}{% endfor %}quit
.endc
.end
