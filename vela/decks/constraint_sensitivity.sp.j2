* {{ cell }} {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
{# the trial and the bracket ends come from the nominal search deck, so the pass test is the same #}
{% import "search.sp.j2" as search with context %}
{% macro reference(point, key) %}
set x = {{ point.passing }}
{% for line in point.moving %}
{{ line }}
{% endfor %}
tran {{ step }} {{ point.stop }}
meas tran dref trig v({{ point.reference_pin }}) val={{ half }} {{ point.reference_edge }}=1 td={{ point.reference_after }} targ v({{ output }}) val={{ half }} {{ point.output_edge }}=1 td={{ point.reference_after }}
meas tran tref trig v({{ output }}) val={{ point.first }} {{ point.output_edge }}=1 td={{ point.reference_after }} targ v({{ output }}) val={{ point.second }} {{ point.output_edge }}=1 td={{ point.reference_after }}
set dref = "$&dref"
set tref = "$&tref"
let vela_{{ key }}_reference_delay = $dref
print vela_{{ key }}_reference_delay
destroy all
set runs = 1
{% endmacro %}
{% macro delay_at(point, key, at) %}
set x = {{ at }}
{% for line in point.moving %}
{{ line }}
{% endfor %}
tran {{ step }} {{ point.stop }}
meas tran qend find v({{ output }}) at={{ point.end }}
if qend {{ ">" if point.rise else "<" }} {{ half }}
  meas tran dat trig v({{ point.reference_pin }}) val={{ half }} {{ point.reference_edge }}=1 td={{ point.reference_after }} targ v({{ output }}) val={{ half }} {{ point.output_edge }}=1 td={{ point.reference_after }}
  let vela_{{ key }} = dat
  let vela_{{ key }}_captured = 1
else
  let vela_{{ key }} = 0
  let vela_{{ key }}_captured = 0
end
print vela_{{ key }} vela_{{ key }}_captured
destroy all
let count = $runs + 1
set runs = "$&count"
{% endmacro %}
{% macro conditions(point, key, at) %}
set x = {{ at }}
{% for line in point.moving %}
{{ line }}
{% endfor %}
tran {{ step }} {{ point.stop }}
let tlim = {{ point.output_anchor }} + {{ point.follows }}*($x) + {{ 1 + pushout }}*$dref
set tlim = "$&tlim"
let tsettle = $tlim + 2*$tref
set tsettle = "$&tsettle"
meas tran qlim find v({{ output }}) at=$tlim
meas tran qend find v({{ output }}) at={{ point.end }}
{% if point.rise %}
meas tran qworst min v({{ output }}) from=$tsettle to={{ point.end }}
let vela_{{ key }}_limit = qlim gt {{ half }}
let vela_{{ key }}_final = qend gt {{ point.final }}
let vela_{{ key }}_glitch = {{ "qworst gt " ~ point.glitch if point.glitch else "1" }}
{% else %}
meas tran qworst max v({{ output }}) from=$tsettle to={{ point.end }}
let vela_{{ key }}_limit = qlim lt {{ half }}
let vela_{{ key }}_final = qend lt {{ point.final }}
let vela_{{ key }}_glitch = {{ "qworst lt " ~ point.glitch if point.glitch else "1" }}
{% endif %}
print vela_{{ key }}_limit vela_{{ key }}_final vela_{{ key }}_glitch
destroy all
let count = $runs + 1
set runs = "$&count"
{% endmacro %}
{% macro bracket(point, width) %}
{# pred holds the start; the ends are simulated and widened until they hold #}
set held = 1
set widenings = 0
set fq = 0
if pred > {{ point.highest }}
  let pred = {{ point.highest }}
end
if pred < {{ point.lowest }}
  let pred = {{ point.lowest }}
end
set pred = "$&pred"
set whi = {{ width }}
set wlo = {{ width }}
{{ search.passing_end(point) }}
{{ search.failing_end(point) }}
set x = "$hi"
{{ search.trial(point) }}
set okhi = $ok
set fhi = "$fq"
set x = "$lo"
{{ search.trial(point) }}
set oklo = $ok
set flo = "$fq"

* widen the passing side until it passes; a failing passing end becomes the failing end
while $okhi < 0.5
  if $hiend > 0.5
    set held = 0
    break
  end
  if $oklo < 0.5
    set lo = "$hi"
    set flo = "$fhi"
  end
  let width = 2*$whi
  set whi = "$&width"
{{ search.passing_end(point) | indent(2, true) }}
  set x = "$hi"
{{ search.trial(point) | indent(2, true) }}
  set okhi = $ok
  set fhi = "$fq"
  let count = $widenings + 1
  set widenings = "$&count"
end

* widen the failing side until it fails; a passing failing end becomes the passing end
if $held > 0.5
  while $oklo > 0.5
    if $loend > 0.5
      set held = 0
      break
    end
    set hi = "$lo"
    set fhi = "$flo"
    let width = 2*$wlo
    set wlo = "$&width"
{{ search.failing_end(point) | indent(4, true) }}
    set x = "$lo"
{{ search.trial(point) | indent(4, true) }}
    set oklo = $ok
    set flo = "$fq"
    let count = $widenings + 1
    set widenings = "$&count"
  end
end
{% endmacro %}
{% macro outcome(key) %}
let vela_{{ key }}_held = $held
let vela_{{ key }}_value = $hi
let vela_{{ key }}_failing = $lo
let vela_{{ key }}_steps = $steps
let vela_{{ key }}_widenings = $widenings
let vela_{{ key }}_transients = $runs
print vela_{{ key }}_held vela_{{ key }}_value vela_{{ key }}_failing vela_{{ key }}_steps vela_{{ key }}_widenings vela_{{ key }}_transients
{% endmacro %}
{% macro bisection(point, key, width) %}
{{ bracket(point, width) }}

* bisection
set steps = 0
if $held > 0.5
  let gap = $hi - ($lo)
  set gap = "$&gap"
  while $gap > {{ resolution }}
    let mid = ($hi + ($lo))/2
    set x = "$&mid"
{{ search.trial(point) | indent(4, true) }}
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
end
{{ outcome(key) }}
{% endmacro %}
{% macro falsi_steps(trial, point) %}
{# Illinois steps on fq between the ends; a secant point within a quarter of the bracket of an end, or ends whose fq do not straddle zero, take the midpoint #}
set steps = 0
set last = 0
if $held > 0.5
  let gap = $hi - ($lo)
  set gap = "$&gap"
  while $gap > {{ resolution }}
    let next = ($hi + ($lo))/2
    if ($fhi > 0) & ($flo < 0)
      let secant = $hi - ($fhi)*($gap)/(($fhi) - ($flo))
      if (secant > $lo + $gap/4) & (secant < $hi - $gap/4)
        let next = secant
      end
    end
    set x = "$&next"
{{ trial(point) | indent(4, true) }}

    * a failing trial is the failing end whatever its fq; a twice-kept end has its fq halved
    if $ok > 0.5
      set hi = "$x"
      set fhi = "$fq"
      if $last > 0.5
        let halved = ($flo)/2
        set flo = "$&halved"
      end
      set last = 1
    else
      set lo = "$x"
      set flo = "$fq"
      if $last < -0.5
        let halved = ($fhi)/2
        set fhi = "$&halved"
      end
      set last = -1
    end
    let gap = $hi - ($lo)
    set gap = "$&gap"
    let count = $steps + 1
    set steps = "$&count"
  end
end
{% endmacro %}
{% macro falsi(point, key, width) %}
{{ bracket(point, width) }}

* regula falsi
{{ falsi_steps(search.trial, point) }}
{{ outcome(key) }}
{% endmacro %}
.control
set numdgt=12
{% for line in point.fixed %}
{{ line }}
{% endfor %}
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
{% if point.criterion == "glitch" %}
set runs = 0
{% else %}
{{ reference(point, run.key) }}
{% endif %}
{% if run.kind == "nominal" %}
let pred = {{ nominal_value }}
{% if run.method == "falsi" %}
{{ falsi(point, run.key ~ "_search", width) }}
{% else %}
{{ bisection(point, run.key ~ "_search", width) }}
{% endif %}
{% if point.criterion != "glitch" %}

* pass test at the failing end, and the delays at both ends for the slope across the boundary
if $held > 0.5
  set passing = "$hi"
  set failing = "$lo"
  let across = $passing - ($failing)
  if across < {{ half_resolution }}
    let slopex = $passing - {{ half_resolution }}
  else
    let slopex = $failing
  end
  set slopex = "$&slopex"
{{ conditions(point, run.key ~ "_failing", "$failing") | indent(2, true) }}
{{ delay_at(point, run.key ~ "_delay", "$passing") | indent(2, true) }}
{{ delay_at(point, run.key ~ "_slope_delay", "$slopex") | indent(2, true) }}
  let vela_{{ run.key }}_slope_value = $slopex
else
  let vela_{{ run.key }}_slope_value = 0
end
print vela_{{ run.key }}_slope_value
{% endif %}
let vela_{{ run.key }}_transients = $runs
print vela_{{ run.key }}_transients
{% elif run.kind == "screen" %}
{{ delay_at(point, run.key ~ "_delay", nominal_value) }}
let vela_{{ run.key }}_transients = $runs
print vela_{{ run.key }}_transients
{% elif run.prediction is none %}
set hi = {{ point.passing }}
set lo = {{ point.failing }}
set held = 1
set widenings = 0
set x = "$hi"
{{ search.trial(point) }}
set okhi = $ok
set x = "$lo"
{{ search.trial(point) }}
set oklo = $ok
if $okhi < 0.5
  set held = 0
end
if $oklo > 0.5
  set held = 0
end
set steps = 0
if $held > 0.5
  let gap = $hi - ($lo)
  set gap = "$&gap"
  while $gap > {{ resolution }}
    let mid = ($hi + ($lo))/2
    set x = "$&mid"
{{ search.trial(point) | indent(4, true) }}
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
end
{{ outcome(run.key) }}
{% else %}
let pred = {{ run.prediction }}
{% if run.method == "falsi" %}
{{ falsi(point, run.key, width) }}
{% else %}
{{ bisection(point, run.key, width) }}
{% endif %}
{% endif %}
{% for line in run.restore %}
{{ line }}
{% endfor %}
{% endfor %}
{% if not runs %}

* batch ngspice fails a deck that runs no analysis
op
{% endif %}
.endc
.end
