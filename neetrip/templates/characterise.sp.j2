* {{ title }}
.lib {{ library }} {{ section }}
.temp {{ temp }}

* sources set the nfet's vgs, vds and vsb, and the pfet sees the same magnitudes with the signs turned
Vgs gs 0 0
Vds ds 0 {{ sweeps[0].vds }}
Vsb sb 0 0
Egp gp 0 gs 0 -1
Edp dp 0 ds 0 -1
Ebn bn 0 sb 0 -1

* one device per type and length, each behind its own drain ammeter
{% for device in devices %}V{{ device.name }} {{ device.drive }} d{{ device.name }} 0
{{ device.line }}
{{ device.pair }}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
{% for group in saves %}save {{ group | join(" ") }}
{% endfor %}{% for sweep in sweeps %}alter vds dc={{ sweep.vds }}
alter vsb dc={{ sweep.vsb }}
dc vgs {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }}
{% for file in sweep.files %}wrdata {{ file.name }} {{ file.columns | join(" ") }}
{% endfor %}destroy all
{% endfor %}quit
.endc
.end
