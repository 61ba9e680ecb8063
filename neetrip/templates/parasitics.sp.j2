* {{ title }}
.lib {{ library }} {{ section }}
.temp {{ temp }}
.include {{ netlist }}

{% for source in sources %}V{{ source.port }} {{ source.port }} 0 {{ source.volts }}
{% endfor %}Xdut {{ ports | join(" ") }} {{ cell }}

.control
op
{% for device in devices %}{% for vector in device.vectors %}let {{ vector.name }} = {{ vector.value }}
{% endfor %}print {{ device.vectors | map(attribute="name") | join(" ") }}
{% endfor %}quit
.endc
.end
