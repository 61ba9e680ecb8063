* {{ title }}
.lib {{ library }} {{ section }}
.temp {{ temp }}

{{ converter }}

{{ comparator }}

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vth vth 0 dc {{ vth }}
Vin vin 0 dc {{ states[0].vin }} ac 1
* the converter's output is held where the comparator alone rests
Vhold cin 0 dc {{ vdd / 2 }} ac 0
Xvi vin vth cin vdd vss vi_converter
Xrest crest vdd vss comparator_core

.control
set wr_singlescale
set wr_vecnames
op
let rest_v = v(crest)
let comparator_rest_ua = {{ inverter }}[id] * 1e6
print rest_v
print comparator_rest_ua
alter vhold dc = $&rest_v
{% for state in states %}
alter vin dc = {{ state.vin }}
op
{% for node in nodes %}let {{ state.name }}_{{ node }}_v = v(xvi.{{ node }})
print {{ state.name }}_{{ node }}_v
{% endfor %}let {{ state.name }}_output_ua = i(vhold) * 1e6
print {{ state.name }}_output_ua
{% for device in devices %}{% for key in device_keys %}let {{ state.name }}_{{ device.name }}_{{ key }} = {{ device.instance }}[{{ key }}]
print {{ state.name }}_{{ device.name }}_{{ key }}
{% endfor %}{% endfor %}
ac dec {{ sweep.per_decade }} {{ sweep.start }} {{ sweep.stop }}
let gm_re = real(i(vhold))
let gm_im = imag(i(vhold))
let yin_re = real(-i(vin))
let yin_im = imag(-i(vin))
wrdata {{ state.name }}_input.txt gm_re gm_im yin_re yin_im
alter vin ac = 0
alter vhold ac = 1
ac dec {{ sweep.per_decade }} {{ sweep.start }} {{ sweep.stop }}
let yout_re = real(-i(vhold))
let yout_im = imag(-i(vhold))
wrdata {{ state.name }}_output.txt yout_re yout_im
alter vin ac = 1
alter vhold ac = 0
{% endfor %}
quit
.endc
.end
