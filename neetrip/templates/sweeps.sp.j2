{% for sweep in sweeps %}
* {{ sweep.name }} staircase, coarse then fine around the first crossing
alter vin dc={{ sweep.start }}
alter @vin[sin] = [ {{ sweep.start }} 0 {{ first_frequency }} {{ start }} ]
alter @estair[gain]={{ sweep.coarse }}
tran {{ stair.print }} {{ sweep.coarse_stop }} 0 {{ stair.tmax }}
meas tran cross_coarse when v(out)={{ half }} cross=1
let level = ceil((cross_coarse - {{ stair.rest }}) / {{ stair.hold }})
let before = {{ stair.rest }} + (level - 1) * {{ stair.hold }} - {{ stair.guard }}
let after = before + {{ stair.hold }}
meas tran out_before find v(out) at=$&before
meas tran out_after find v(out) at=$&after
let fine_start = {{ sweep.start }} + (level - 1 + ({{ half }} - out_before) / (out_after - out_before)) * {{ sweep.coarse }} {{ sweep.fine_shift }}
set fine_start = $&fine_start
alter vin dc=$fine_start
alter @vin[sin] = [ $fine_start 0 {{ first_frequency }} {{ start }} ]
alter @estair[gain]={{ sweep.fine }}
tran {{ stair.print }} {{ sweep.fine_stop }} 0 {{ stair.tmax }}
meas tran cross_fine when v(out)={{ half }} cross=1
let level = ceil((cross_fine - {{ stair.rest }}) / {{ stair.hold }})
let before = {{ stair.rest }} + (level - 1) * {{ stair.hold }} - {{ stair.guard }}
let after = before + {{ stair.hold }}
meas tran out_before find v(out) at=$&before
meas tran out_after find v(out) at=$&after
let trip = $fine_start + (level - 1 + ({{ half }} - out_before) / (out_after - out_before)) * {{ sweep.fine }}
set trip_{{ sweep.name }} = $&trip
{% endfor %}
