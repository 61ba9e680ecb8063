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
{% include "sweeps.sp.j2" %}
if $flag eq 0
  let systematic_offset_mv = (($trip_rising + $trip_falling) / 2 - {{ vth }}) * 1e3
else
  let systematic_offset_mv = $flag * {{ flag_mv }}
end
let flagged_trip_searches = abs($flag)
print systematic_offset_mv
print flagged_trip_searches

* transients from rest, waveforms for the post script
option {{ transient_options }}
save vin out load vdd#branch
alter @estair[gain]=0
alter vin dc={{ vcm }}
{% for run in runs %}alter @vin[sin] = [ {{ vcm }} {{ run.amplitude }} {{ run.frequency }} {{ start }} ]
tran {{ step }} {{ run.stop }} 0 {{ transient_max }}
{% for name in run.names %}wrdata {{ name }}.txt v(vin) v(load)
{% endfor %}{% endfor %}quit
.endc
.end
