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
* trip point, rising then falling, each search on ever finer grids around the first crossing
* each finer grid starts a step before its bracket, because meas misplaces a crossing in a sweep's first interval,
* and a crossing that is missing or lies outside its sweep stops the deck
{% for sweep in sweeps %}set origin = {{ sweep.start }}
set first = {{ sweep.start }}
set last = {{ sweep.stop }}
dc vin {{ sweep.start }} {{ sweep.stop }} {{ sweep.levels[0].step }}
meas dc {{ sweep.levels[0].name }} when v(out)={{ half }} cross=1
{% for level in sweep.levels %}{% if not loop.first %}{% set previous = sweep.levels[loop.index0 - 1] %}let bracket = $origin + floor(({{ previous.name }} - $origin) / ({{ previous.step }})) * ({{ previous.step }})
{% if level.origin %}let fine_origin = {{ level.origin }}
set origin = "$&fine_origin"
{% endif %}let first = $origin + (floor((bracket - $origin) / ({{ level.step }}) + 1e-6) - 1) * ({{ level.step }})
let last = $origin + ceil((bracket + ({{ previous.step }}) - $origin) / ({{ level.step }}) - 1e-6) * ({{ level.step }})
set first = "$&first"
set last = "$&last"
dc vin $first $last {{ level.step }}
meas dc {{ level.name }} when v(out)={{ half }} cross=1
{% endif %}if abs({{ level.name }} - ($first + $last) / 2) le abs($last - $first) / 2
else
  echo "error: {{ level.name }} was not found within its sweep"
  quit
end
{% endfor %}print trip_{{ sweep.name }}
{% endfor %}alter vin dc={{ vcm }}
{% for case in transients %}
alter @vin[sin] = [ {{ vcm }} {{ case.amplitude }} {{ case.frequency }} {{ start }} ]
tran {{ step }} {{ case.stop }}
wrdata {{ case.name }}.txt v(vin) v(load)
{% endfor %}
quit
.endc
.end
