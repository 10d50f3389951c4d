* {{ cell }} {{ related }} to {{ output }} delay and transition, {{ title_detail }}, {{ corner }}
{% include "cell.sp.j2" %}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}
.control
set numdgt=12
{% if parameters %}

* values as parsed
{% for parameter in parameters %}
let vela_nominal_{{ parameter.index }} = {{ parameter.query }}
{% endfor %}
{% for parameter in parameters %}
print vela_nominal_{{ parameter.index }}
{% endfor %}
{% endif %}
{% for run in runs %}

* run {{ run.key }}: {{ run.label }}
{% for line in run.set %}
{{ line }}
{% endfor %}
{% for point in points %}
{% for pin, pwl in point.sources.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ pwl }} ]
{% endfor %}
alter cload_{{ point.output|lower }} {{ point.load }}
tran {{ step }} {{ point.stop }}
{% for edge in point.edges %}
meas tran edge_delay trig v({{ point.related }}) val={{ half }} {{ edge.related }}=1 td={{ edge.after }} targ v({{ point.output }}) val={{ half }} {{ edge.output }}=1 td={{ edge.after }}
meas tran edge_transition trig v({{ point.output }}) val={{ edge.first }} {{ edge.output }}=1 td={{ edge.after }} targ v({{ point.output }}) val={{ edge.second }} {{ edge.output }}=1 td={{ edge.after }}
let vela_{{ run.key }}_{{ point.key }}_{{ edge.name }}_delay = edge_delay
let vela_{{ run.key }}_{{ point.key }}_{{ edge.name }}_transition = edge_transition
print vela_{{ run.key }}_{{ point.key }}_{{ edge.name }}_delay vela_{{ run.key }}_{{ point.key }}_{{ edge.name }}_transition
{% endfor %}
destroy all
{% endfor %}
{% for line in run.restore %}
{{ line }}
{% endfor %}
{% endfor %}
{% if readouts %}

* drawn values
{% for name, query in readouts %}
let vela_drawn_{{ name }} = {{ query }}
print vela_drawn_{{ name }}
{% endfor %}
{% endif %}
.endc
.end
