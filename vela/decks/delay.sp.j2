* {{ cell }} {{ related }} to {{ output }} delay, transition and supply charge, {{ corner }}
{% include "cell.sp.j2" %}
.control
set numdgt=12
{% for point in points %}

* {{ point.key }}: slew {{ point.slew }} load {{ point.load }}
{% for pin, pwl in point.sources.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cload_{{ output|lower }} {{ point.load }}
tran {{ step }} {{ point.stop }}
{% for edge in point.edges %}
meas tran edge_delay trig v({{ related }}) val={{ half }} {{ edge.related }}=1 td={{ edge.after }} targ v({{ output }}) val={{ half }} {{ edge.output }}=1 td={{ edge.after }}
meas tran edge_transition trig v({{ output }}) val={{ edge.first }} {{ edge.output }}=1 td={{ edge.after }} targ v({{ output }}) val={{ edge.second }} {{ edge.output }}=1 td={{ edge.after }}
meas tran qp integ i(vvpwr) from={{ edge.window[0] }} to={{ edge.window[1] }}
meas tran qb integ i(vvpb) from={{ edge.window[0] }} to={{ edge.window[1] }}
let vela_{{ point.key }}_{{ edge.name }}_delay = edge_delay
let vela_{{ point.key }}_{{ edge.name }}_transition = edge_transition
let vela_{{ point.key }}_{{ edge.name }}_charge = -(qp + qb)
print vela_{{ point.key }}_{{ edge.name }}_delay vela_{{ point.key }}_{{ edge.name }}_transition vela_{{ point.key }}_{{ edge.name }}_charge
{% endfor %}
destroy all
{% endfor %}
.endc
.end
