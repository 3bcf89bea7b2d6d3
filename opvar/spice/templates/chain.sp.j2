* {{ title }}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.option {{ options }}
.temp {{ temp }}

* supply and input ramp
vdd vdd 0 {{ vdd }}
vin in 0 pwl(0 0 {{ rise_start }} 0 {{ rise_stop }} {{ vdd }} {{ fall_start }} {{ vdd }} {{ fall_stop }} 0)

* chain, then the fanout and load copies with their outputs open
{% for instance in instances %}
{{ instance.name }} {{ instance.nets | join(" ") }} {{ instance.cell }}
{% endfor %}

.control
save {{ saves | join(" ") }}
tran {{ step }} {{ tstop }} 0 {{ step }}
write out.raw
.endc
.end
