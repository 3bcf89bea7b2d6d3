* {{ title }}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.option {{ options }}
.temp {{ temp }}

* supply and input ramps, one rising and one falling, each from the operating point
vdd vdd 0 {{ vdd }}
{% for source in sources %}
{{ source.name }} {{ source.net }} 0 pwl(0 {{ source.first }} {{ start }} {{ source.first }} {{ stop }} {{ source.last }})
{% endfor %}

* one cell copy per load and input edge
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
