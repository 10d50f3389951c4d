* {{ cell }} {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
{% for pin_name, level in levels.items() %}
v{{ pin_name|lower }} {{ pin_name }} 0 {{ level }}
{% endfor %}
{% for node, value in nodeset.items() %}
.nodeset v({{ node }})={{ value }}
{% endfor %}
.control
set numdgt=12
op
let vela_output = v({{ output }})
let vela_power = -({{ vdd }}*i(vvpwr) + {{ vdd }}*i(vvpb){% for pin_name, level in levels.items() %} + {{ level }}*i(v{{ pin_name|lower }}){% endfor %})
print vela_output vela_power
.endc
.end
