* {{ cell }} {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
vload {{ output }} load 0
cload load 0 {{ load }}
.control
set numdgt=12
{% for point in points %}

* {{ point.key }}
{% for pin_name, pwl in point.sources.items() %}
alter @v{{ pin_name|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cload {{ point.load }}
tran {{ step }} {{ point.stop }} 0 {{ point.limit }}
{% for window in point.windows %}
meas tran qp integ i(vvpwr) from={{ window.start }} to={{ window.end }}
meas tran qb integ i(vvpb) from={{ window.start }} to={{ window.end }}
meas tran ql integ i(vload) from={{ window.start }} to={{ window.end }}
meas tran vs find v({{ output }}) at={{ window.start }}
meas tran vo find v({{ output }}) at={{ window.end }}
let vela_{{ point.key }}_{{ window.name }}_supply = -(qp + qb)
let vela_{{ point.key }}_{{ window.name }}_load = ql
let vela_{{ point.key }}_{{ window.name }}_initial = vs
let vela_{{ point.key }}_{{ window.name }}_output = vo
print vela_{{ point.key }}_{{ window.name }}_supply vela_{{ point.key }}_{{ window.name }}_load
print vela_{{ point.key }}_{{ window.name }}_initial vela_{{ point.key }}_{{ window.name }}_output
{% for pin_name in point.sources %}
meas tran qi integ i(v{{ pin_name|lower }}) from={{ window.start }} to={{ window.end }}
let vela_{{ point.key }}_{{ window.name }}_{{ pin_name|lower }} = -qi
print vela_{{ point.key }}_{{ window.name }}_{{ pin_name|lower }}
{% endfor %}
{% endfor %}
{% if nodes %}
let last = length(v({{ output }})) - 1
{% for index, node in nodes %}
let vela_{{ point.key }}_n{{ index }} = v(xdut.{{ node }})[last]
print vela_{{ point.key }}_n{{ index }}
{% endfor %}
{% endif %}
destroy all
{% endfor %}
.endc
.end
