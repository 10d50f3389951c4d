* {{ cell }} {{ related }} to {{ output }} delay and transition, {{ title_detail }}, {{ corner }}
{% include "cell.sp.j2" %}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.control
set numdgt=12

* drawn values after parsing
{% for parameter in parameters %}
let vela_before_{{ parameter.key }} = {{ parameter.query }}
print vela_before_{{ parameter.key }}
{% endfor %}
{% for point in points %}

* {{ point.key }}: slew {{ point.slew }} load {{ point.load }}
{% for pin, pwl in point.sources.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cload_{{ point.output|lower }} {{ point.load }}
tran {{ step }} {{ point.stop }}
{% for edge in point.edges %}
meas tran edge_delay trig v({{ point.related }}) val={{ half }} {{ edge.related }}=1 td={{ edge.after }} targ v({{ point.output }}) val={{ half }} {{ edge.output }}=1 td={{ edge.after }}
meas tran edge_transition trig v({{ point.output }}) val={{ edge.first }} {{ edge.output }}=1 td={{ edge.after }} targ v({{ point.output }}) val={{ edge.second }} {{ edge.output }}=1 td={{ edge.after }}
let vela_{{ point.key }}_{{ edge.name }}_delay = edge_delay
let vela_{{ point.key }}_{{ edge.name }}_transition = edge_transition
print vela_{{ point.key }}_{{ edge.name }}_delay vela_{{ point.key }}_{{ edge.name }}_transition
{% endfor %}
destroy all
{% endfor %}
{% if not points %}

* batch ngspice fails a deck that runs no analysis
op
{% else %}

* drawn values after the loop
{% for parameter in parameters %}
let vela_after_{{ parameter.key }} = {{ parameter.query }}
print vela_after_{{ parameter.key }}
{% endfor %}
{% endif %}
.endc
.end
