* {{ cell }} {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
{% macro stimulus() %}
{% for line in waveform %}
{{ line }}
{% endfor %}
{% endmacro %}
{% macro trial() %}
{{ stimulus() }}
tran {{ step }} {{ stop }}
let tlim = {{ output_anchor }} + {{ follows }}*($x) + {{ 1 + pushout }}*$dref
set tlim = "$&tlim"
let tsettle = $tlim + 2*$tref
set tsettle = "$&tsettle"
meas tran qlim find v({{ output }}) at=$tlim
meas tran qend find v({{ output }}) at={{ end }}
{% if rise %}
meas tran qworst min v({{ output }}) from=$tsettle to={{ end }}
if (qlim > {{ half }}) & (qend > {{ final }}){% if glitch %} & (qworst > {{ glitch }}){% endif %}

{% else %}
meas tran qworst max v({{ output }}) from=$tsettle to={{ end }}
if (qlim < {{ half }}) & (qend < {{ final }}){% if glitch %} & (qworst < {{ glitch }}){% endif %}

{% endif %}
  set ok = 1
else
  set ok = 0
end
destroy all
{% endmacro %}
.control
set numdgt=12

* reference at the passing end
set x = {{ passing }}
{{ stimulus() }}
tran {{ step }} {{ stop }}
meas tran dref trig v({{ related }}) val={{ half }} {{ related_edge }}=1 td={{ reference_after }} targ v({{ output }}) val={{ half }} {{ output_edge }}=1 td={{ reference_after }}
meas tran tref trig v({{ output }}) val={{ first }} {{ output_edge }}=1 td={{ reference_after }} targ v({{ output }}) val={{ second }} {{ output_edge }}=1 td={{ reference_after }}
set dref = "$&dref"
set tref = "$&tref"
let vela_reference_delay = $dref
let vela_reference_transition = $tref
print vela_reference_delay vela_reference_transition
destroy all

* both ends of the bracket
set x = {{ passing }}
{{ trial() }}
let vela_passing_ok = $ok
print vela_passing_ok
set x = {{ failing }}
{{ trial() }}
let vela_failing_ok = $ok
print vela_failing_ok

* bisection
set lo = {{ failing }}
set hi = {{ passing }}
set steps = 0
let gap = $hi - ($lo)
set gap = "$&gap"
while $gap > {{ resolution }}
  let mid = ($hi + ($lo))/2
  set x = "$&mid"
{{ trial() | indent(2, true) }}
  if $ok > 0.5
    set hi = "$x"
  else
    set lo = "$x"
  end
  let gap = $hi - ($lo)
  set gap = "$&gap"
  let count = $steps + 1
  set steps = "$&count"
end
let vela_value = $hi
let vela_steps = $steps
print vela_value vela_steps
.endc
.end
