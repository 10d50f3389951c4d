* {{ cell }} setup of {{ pin }} against {{ related }} when {{ condition }} by direct bisection, {{ corner }}
{% include "cell.sp.j2" %}
{% macro trial() %}
let tp = {{ clock_edge }} - $x
let ta = tp - {{ half_ramp }}
let tb = tp + {{ half_ramp }}
set ta = "$&ta"
set tb = "$&tb"
alter @v{{ pin|lower }}[pwl] = [ {{ prefix }} $ta {{ before }} $tb {{ after }} ]
tran {{ step }} {{ stop }}
let tq = {{ clock_edge }} + {{ 1 + pushout }}*$dfar
set tq = "$&tq"
meas tran qlate find v({{ output }}) at=$tq
meas tran qend find v({{ output }}) at={{ end }}
if {{ passed }}
  set ok = 1
else
  set ok = 0
end
destroy all
let count = $runs + 1
set runs = "$&count"
{% endmacro %}
.control
set numdgt=12
set runs = 0

* clock to output delay with the edge far ahead of the clock
set x = {{ early }}
let tp = {{ clock_edge }} - $x
let ta = tp - {{ half_ramp }}
let tb = tp + {{ half_ramp }}
set ta = "$&ta"
set tb = "$&tb"
alter @v{{ pin|lower }}[pwl] = [ {{ prefix }} $ta {{ before }} $tb {{ after }} ]
tran {{ step }} {{ stop }}
meas tran dfar trig v({{ related }}) val={{ half }} rise=1 td={{ window }} targ v({{ output }}) val={{ half }} {{ output_edge }}=1 td={{ window }}
set dfar = "$&dfar"
destroy all
set runs = 1

* the early end must pass and the late end must fail
set x = {{ early }}
{{ trial() }}
set earlyok = $ok
set x = {{ late }}
{{ trial() }}
set lateok = $ok

set hi = {{ early }}
set lo = {{ late }}
let gap = {{ early }} - ({{ late }})
set gap = "$&gap"
set steps = 0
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
let vela_delay = $dfar
let vela_early_ok = $earlyok
let vela_late_ok = $lateok
let vela_steps = $steps
let vela_transients = $runs
print vela_value vela_delay vela_early_ok vela_late_ok vela_steps vela_transients
.endc
.end
