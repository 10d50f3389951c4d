* die sample {{ tag }}: process parameters drawn once, {{ corner }}
.include {{ models }}
.option seed={{ seed }}

* ngspice ends a batch run without an analysis with exit status 1
rdraw draw 0 1

* each reference below is one draw of the parameter's own expression
{% for name in names %}
.csparam vela_die_{{ name }} = {{ '{' }}{{ name }}{{ '}' }}
{% endfor %}

.control
set numdgt=12
op
setplot const
{% for chunk in names|batch(20) %}
print{% for name in chunk %} vela_die_{{ name }}{% endfor %}

{% endfor %}
.endc
.end
