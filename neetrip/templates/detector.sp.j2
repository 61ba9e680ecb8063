* {{ title }}
.option klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vth vth 0 {{ vth }}
Vin vsource 0 dc {{ vcm }} sin({{ vcm }} {{ first_amplitude }} {{ first_frequency }} {{ start }})
Bstair stair 0 V = {{ stair.source }}
Estair vin vsource stair 0 0
Xdut vin vth out vdd vss threshold_detector
{% for line in load %}{{ line }}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
save vin out load vdd#branch

* static current, each input point printed under the row's name and its own
{% for point in static %}alter vin dc={{ point.vin }}
op
let static_current_ma = -i(vdd) * 1e3
let {{ point.name }} = static_current_ma
print static_current_ma
print {{ point.name }}
{% endfor %}
* trip point without mismatch
{% include "sweeps.sp.j2" %}
let systematic_offset_mv = (($trip_rising + $trip_falling) / 2 - {{ vth }}) * 1e3
print systematic_offset_mv

* transients from rest, waveforms for the post script
alter @estair[gain]=0
alter vin dc={{ vcm }}
{% for case in transients %}alter @vin[sin] = [ {{ vcm }} {{ case.amplitude }} {{ case.frequency }} {{ start }} ]
tran {{ step }} {{ case.stop }} 0 {{ transient_max }}
wrdata {{ case.name }}.txt v(vin) v(load)
{% endfor %}quit
.endc
.end
