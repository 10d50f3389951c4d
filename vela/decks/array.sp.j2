* {{ title }}
.include {{ models }}
{% if playback %}
.include {{ playback.include }}
{% endif %}
.option seed={{ seed }}
.temp {{ temp }}

* the shared gate; every instance has its own drain source
vdrain dref 0 {{ drain }}
vgate g 0 {{ sweep.start }} ac 1
{% for item in instances %}
vd{{ item.index }} dref d{{ item.index }} 0
{% if capacitance %}
vs{{ item.index }} 0 s{{ item.index }} 0
x{{ item.index }} d{{ item.index }} g s{{ item.index }} 0 {{ device }} w={{ item.w }} l={{ item.l }} nf={{ item.nf }}
{% else %}
x{{ item.index }} d{{ item.index }} g 0 0 {{ device }} w={{ item.w }} l={{ item.l }} nf={{ item.nf }}
{% endif %}
{% endfor %}
{% for item in instances %}
.save i(vd{{ item.index }}){% if capacitance %} i(vs{{ item.index }}){% endif %}

{% endfor %}
{% if playback %}

* fitted threshold shifts, one draw each
{% for item in instances %}
.param vela_shift_{{ item.index }} = {agauss(0, 1, 1)*{{ playback.function }}({{ item.w }}, {{ item.l }})}
.csparam vela_shift_{{ item.index }} = {vela_shift_{{ item.index }}}
{% endfor %}
{% endif %}

.control
set numdgt=10
{% if playback %}

* shift on top of each instance's own nominal delvto
{% for item in instances %}
let nominal_delvto = @m.x{{ item.index }}.{{ inner }}[delvto]
alter @m.x{{ item.index }}.{{ inner }}[delvto] = nominal_delvto + vela_shift_{{ item.index }}
{% endfor %}
{% endif %}
{% if readouts %}

* drawn parameters of each instance, read before the sweep's vectors slow each command
{% for item in instances %}
{% for name, query in readouts.items() %}
let vela_{{ name }}_{{ item.index }} = {{ query | replace("INDEX", item.index | string) }}
{% endfor %}
{% endfor %}
{% for name in readouts %}
{% for chunk in instances|batch(40) %}
print{% for item in chunk %} vela_{{ name }}_{{ item.index }}{% endfor %}

{% endfor %}
{% endfor %}
{% endif %}

* constant-current threshold
dc vgate {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
{% for item in instances %}
meas dc vela_vth_{{ item.index }} when i(vd{{ item.index }})={{ item.current }}
{% endfor %}
{% if currents %}

* saturation current
alter vdrain dc={{ supply }}
alter vgate dc={{ supply }}
op
{% for item in instances %}
let vela_ion_{{ item.index }} = i(vd{{ item.index }})
{% endfor %}
{% for chunk in instances|batch(40) %}
print{% for item in chunk %} vela_ion_{{ item.index }}{% endfor %}

{% endfor %}
{% endif %}
{% if capacitance %}

* inversion gate capacitance at zero drain voltage
alter vdrain dc=0
alter vgate dc={{ supply }}
ac lin 1 {{ frequency }} {{ frequency }}
{% for item in instances %}
let vela_cgc_{{ item.index }} = -imag(i(vd{{ item.index }}) + i(vs{{ item.index }}))/(2*pi*{{ frequency }})
{% endfor %}
{% for chunk in instances|batch(40) %}
print{% for item in chunk %} vela_cgc_{{ item.index }}{% endfor %}

{% endfor %}
{% endif %}
.endc
.end
