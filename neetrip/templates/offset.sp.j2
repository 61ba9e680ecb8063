* {{ title }}
.option klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vth vth 0 {{ vth }}
Vin vsource 0 dc {{ vcm }} sin({{ vcm }} 0 {{ first_frequency }} {{ start }})
Bstair stair 0 V = {{ stair.source }}
Estair vin vsource stair 0 0
Xdut vin vth out vdd vss threshold_detector
.control
save vin out

{% include "sweeps.sp.j2" %}
if $flag eq 0
  let offset_mv = (($trip_rising + $trip_falling) / 2 - {{ vth }}) * 1e3
else
  let offset_mv = $flag * {{ flag_mv }}
end
let flagged_trip_searches = abs($flag)
print offset_mv
print flagged_trip_searches
quit
.endc
.end
