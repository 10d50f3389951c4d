* {{ cell }} {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
.control
set numdgt=12
{% for point in points %}

* {{ point.key }}
{% for pin_name, pwl in point.sources.items() %}
alter @v{{ pin_name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
tran {{ step }} {{ point.stop }}
let last = length(v({{ output }})) - 1
let vela_{{ point.key }}_output = v({{ output }})[last]
print vela_{{ point.key }}_output
{% for index, node in nodes %}
let vela_{{ point.key }}_n{{ index }} = v(xdut.{{ node }})[last]
print vela_{{ point.key }}_n{{ index }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
