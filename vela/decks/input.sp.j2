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
{% for window in point.windows %}
meas tran qi integ i(v{{ pin|lower }}) from={{ window.start }} to={{ window.end }}
meas tran qp integ i(vvpwr) from={{ window.start }} to={{ window.end }}
meas tran qb integ i(vvpb) from={{ window.start }} to={{ window.end }}
let vela_{{ point.key }}_{{ window.name }}_pin = -qi
let vela_{{ point.key }}_{{ window.name }}_supply = -(qp + qb)
print vela_{{ point.key }}_{{ window.name }}_pin vela_{{ point.key }}_{{ window.name }}_supply
{% endfor %}
meas tran qstored find v({{ output }}) at={{ point.end }}
let vela_{{ point.key }}_output = qstored
print vela_{{ point.key }}_output
destroy all
{% endfor %}
.endc
.end
