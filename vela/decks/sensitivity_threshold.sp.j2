* constant-current threshold against delvto, {{ corner }}
.include {{ models }}
.temp {{ temp }}

* gates shared by polarity; every instance has its own drain source
vgn gn 0 0
vgp gp 0 0
{% for item in instances %}
vd{{ item.key }} d{{ item.key }} 0 {{ item.drain }}
x{{ item.key }} d{{ item.key }} {{ item.gate }} 0 0 {{ item.model }} w={{ item.w }} l={{ item.l }} nf={{ item.nf }}
{% endfor %}

.control
set numdgt=12
{% for item in instances %}
let vela_nominal_{{ item.key }} = @m.x{{ item.key }}.{{ item.inner }}[delvto]
{% endfor %}
{% for case in cases %}

* delvto as parsed {{ case.label }}
{% for item in instances %}
alter @m.x{{ item.key }}.{{ item.inner }}[delvto] = vela_nominal_{{ item.key }} + ({{ case.shifts[item.key] }})
{% endfor %}
{% for gate, sweep in sweeps.items() %}
dc v{{ gate }} {{ sweep }}
{% for item in instances if item.gate == gate %}
meas dc threshold_{{ item.key }} when i(vd{{ item.key }})={{ item.current }}
let vela_{{ case.name }}_{{ item.key }} = abs(threshold_{{ item.key }})
print vela_{{ case.name }}_{{ item.key }}
{% endfor %}
destroy all
{% endfor %}
{% endfor %}
.endc
.end
