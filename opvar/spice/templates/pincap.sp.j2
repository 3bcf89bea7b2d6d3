* {{ title }}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.option {{ options }}
.temp {{ temp }}

* supply and input ramp
vdd vdd 0 {{ vdd }}
{{ source }} {{ input }} 0 pwl(0 0 {{ rise_start }} 0 {{ rise_stop }} {{ vdd }} {{ fall_start }} {{ vdd }} {{ fall_stop }} 0)

* one cell copy per load
{% for instance in instances %}
{{ instance.name }} {{ instance.nets | join(" ") }} {{ instance.cell }}
{{ instance.load_name }} {{ instance.output }} 0 {{ instance.load }}
{% endfor %}

.control
save {{ saves | join(" ") }}
tran {{ step }} {{ tstop }} 0 {{ step }}
write out.raw
.endc
.end
