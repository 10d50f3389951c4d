* {{ cell }} {{ related }} to {{ output }} {{ timing_type }} delay by a deck of its own, {{ corner }}
.include {{ models }}
.include {{ netlist }}
.temp {{ temp }}
.option {{ options }}
vvpwr VPWR 0 {{ vdd }}
vvpb VPB 0 {{ vdd }}
vvgnd VGND 0 0
vvnb VNB 0 0

* the clock stores the opposite value, then the related pin ramps to its active level
v{{ clock|lower }} {{ clock }} 0 pwl(0 {{ clock_idle }} {{ clock_times[0] }} {{ clock_idle }} {{ clock_times[1] }} {{ clock_active }} {{ clock_times[2] }} {{ clock_active }} {{ clock_times[3] }} {{ clock_idle }})
v{{ related|lower }} {{ related }} 0 pwl(0 {{ inactive }} {{ ramp_start }} {{ inactive }} {{ ramp_end }} {{ active }})
{% for pin, level in held.items() %}
v{{ pin|lower }} {{ pin }} 0 {{ level }}
{% endfor %}
cload {{ output }} 0 {{ load }}
xdut {{ ports|join(' ') }} {{ cell }}

.control
set numdgt=12
tran {{ step }} {{ stop }}
meas tran stored find v({{ output }}) at={{ ramp_start }}
meas tran final find v({{ output }}) at={{ end }}
meas tran delay trig v({{ related }}) val={{ related_threshold }} {{ related_edge }}=1 td={{ ramp_start }} targ v({{ output }}) val={{ output_threshold }} {{ output_edge }}=1 td={{ ramp_start }}
meas tran transition trig v({{ output }}) val={{ first }} {{ output_edge }}=1 td={{ ramp_start }} targ v({{ output }}) val={{ second }} {{ output_edge }}=1 td={{ ramp_start }}
meas tran qp integ i(vvpwr) from={{ ramp_start }} to={{ end }}
meas tran qb integ i(vvpb) from={{ ramp_start }} to={{ end }}
let vela_stored = stored
let vela_final = final
let vela_delay = delay
let vela_transition = transition
let vela_supply = -(qp + qb)
print vela_stored vela_final vela_delay vela_transition vela_supply
.endc
.end
