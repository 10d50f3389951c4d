* {{ cell }} {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
.control
set numdgt=12
{% for point in points %}

* p{{ loop.index0 }}: {{ point.place }}
{% for line in point.fixed %}
{{ line }}
{% endfor %}
set x = {{ point.passing }}
{% for line in point.moving %}
{{ line }}
{% endfor %}
tran {{ step }} {{ point.stop }}
meas tran qstart find v({{ point.output }}) at={{ point.settled }}
meas tran qend find v({{ point.output }}) at={{ point.end }}
meas tran qhigh max v({{ point.output }}) from={{ point.settled }} to={{ point.end }}
meas tran qlow min v({{ point.output }}) from={{ point.settled }} to={{ point.end }}
let vela_p{{ loop.index0 }}_start = qstart
let vela_p{{ loop.index0 }}_end = qend
let vela_p{{ loop.index0 }}_high = qhigh
let vela_p{{ loop.index0 }}_low = qlow
print vela_p{{ loop.index0 }}_start vela_p{{ loop.index0 }}_end vela_p{{ loop.index0 }}_high vela_p{{ loop.index0 }}_low
destroy all
{% endfor %}
.endc
.end
