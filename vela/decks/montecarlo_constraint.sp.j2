* {{ cell }} constraint and delay mismatch sample, {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
.option seed={{ seed }}
{# the reference and bisection come from the sensitivity deck, whose own body renders with no runs and is dropped #}
{% import "constraint_sensitivity.sp.j2" as sensitivity with context %}
.control
set numdgt=12

* drawn values after parsing
{% for parameter in parameters %}
let vela_before_{{ parameter.key }} = {{ parameter.query }}
print vela_before_{{ parameter.key }}
{% endfor %}
{% for item in delays %}

* {{ item.key }}: slew {{ item.slew }} load {{ item.load }}
{% for pin, pwl in item.sources.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cload_{{ item.output|lower }} {{ item.load }}
tran {{ step }} {{ item.stop }}
{% for edge in item.edges %}
meas tran edge_delay trig v({{ item.related }}) val={{ half }} {{ edge.related }}=1 td={{ edge.after }} targ v({{ item.output }}) val={{ half }} {{ edge.output }}=1 td={{ edge.after }}
meas tran edge_transition trig v({{ item.output }}) val={{ edge.first }} {{ edge.output }}=1 td={{ edge.after }} targ v({{ item.output }}) val={{ edge.second }} {{ edge.output }}=1 td={{ edge.after }}
let vela_{{ item.key }}_{{ edge.name }}_delay = edge_delay
let vela_{{ item.key }}_{{ edge.name }}_transition = edge_transition
print vela_{{ item.key }}_{{ edge.name }}_delay vela_{{ item.key }}_{{ edge.name }}_transition
{% endfor %}
destroy all
{% endfor %}
alter cload_{{ output|lower }} {{ constraint_load }}
{% for target in targets %}

* {{ target.key }}: {{ target.point.place }}
{% for pin, pwl in target.sources.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% if target.point.criterion == "glitch" %}
set runs = 0
{% else %}
{{ sensitivity.reference(target.point, target.key) }}
{% endif %}

* prediction from the response at the drawn shifts
let pred = {{ target.value }}
{% for term in target.terms %}
let dx = vela_before_{{ term.key }} - ({{ term.parsed }})
let pred = pred + ({{ term.slope }})*dx + ({{ term.half_curvature }})*dx*dx
{% endfor %}
let vela_{{ target.key }}_prediction = pred
print vela_{{ target.key }}_prediction
{{ sensitivity.bisection(target.point, target.key, target.width) }}
{% endfor %}

* drawn values after the loop
{% for parameter in parameters %}
let vela_after_{{ parameter.key }} = {{ parameter.query }}
print vela_after_{{ parameter.key }}
{% endfor %}
.endc
.end
