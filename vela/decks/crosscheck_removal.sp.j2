* {{ cell }} removal of {{ pin }} against {{ related }} by direct bisection, {{ corner }}
{% include "cell.sp.j2" %}
{% macro trial() %}
let tr = {{ clock_edge }} + $x
let ta = tr - {{ half_ramp }}
let tb = tr + {{ half_ramp }}
set ta = "$&ta"
set tb = "$&tb"
alter @v{{ pin|lower }}[pwl] = [ {{ prefix }} $ta {{ before }} $tb {{ after }} ]
tran {{ step }} {{ stop }}
meas tran qmost max v({{ output }}) from={{ window }} to={{ end }}
meas tran qleast min v({{ output }}) from={{ window }} to={{ end }}
if (qmost < {{ limit }}) & (qleast > {{ floor }})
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

* the late end must keep the output low and the early end must not
set x = {{ late }}
{{ trial() }}
set latekept = $ok
set x = {{ early }}
{{ trial() }}
set earlykept = $ok

set lo = {{ early }}
set hi = {{ late }}
let gap = {{ late }} - ({{ early }})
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
let vela_late_kept = $latekept
let vela_early_kept = $earlykept
let vela_steps = $steps
let vela_transients = $runs
print vela_value vela_late_kept vela_early_kept vela_steps vela_transients
.endc
.end
