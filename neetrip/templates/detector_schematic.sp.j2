* {{ title }}
.lib {{ library }} {{ section }}
{% if seed is not none %}.option seed={{ seed }}
{% endif %}.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vth vth 0 {{ vth_source }}
Vin vin 0 dc {{ vcm }} sin({{ vcm }} 0.04 1e8 {{ start }})
Xdut vin vth out vdd vss threshold_detector
{% for line in load %}{{ line }}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
{% for point in static %}alter vin dc={{ point.vin }}
op
let {{ point.name }} = -i(vdd) * 1e3
print {{ point.name }}
{% endfor %}
* trip point, rising then falling, coarse then fine around the first crossing
{% for sweep in sweeps %}dc vin {{ sweep.start }} {{ sweep.stop }} {{ sweep.coarse }}
meas dc coarse_{{ sweep.name }} when v(out)={{ half }} cross=1
let low = coarse_{{ sweep.name }} - {{ sweep.coarse_abs }}
let high = coarse_{{ sweep.name }} + {{ sweep.coarse_abs }}
{% if sweep.name == "rising" %}dc vin $&low $&high {{ sweep.fine }}
{% else %}dc vin $&high $&low {{ sweep.fine }}
{% endif %}meas dc trip_{{ sweep.name }} when v(out)={{ half }} cross=1
print trip_{{ sweep.name }}
{% endfor %}alter vin dc={{ vcm }}
{% for case in transients %}
alter @vin[sin] = [ {{ vcm }} {{ case.amplitude }} {{ case.frequency }} {{ start }} ]
tran {{ step }} {{ case.stop }}
wrdata {{ case.name }}.txt v(vin) v(load)
{% endfor %}
quit
.endc
.end
