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
meas tran dref trig v({{ related }}) val={{ half }} {{ point.related_edge }}=1 td={{ point.reference_after }} targ v({{ output }}) val={{ half }} {{ point.output_edge }}=1 td={{ point.reference_after }}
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
  meas tran dat trig v({{ related }}) val={{ half }} {{ point.related_edge }}=1 td={{ point.reference_after }} targ v({{ output }}) val={{ half }} {{ point.output_edge }}=1 td={{ point.reference_after }}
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
{% macro bisection(point, key, width) %}
{# pred holds the start; the ends are simulated, widened until they hold and bisected #}
set held = 1
set widenings = 0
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
set x = "$lo"
{{ search.trial(point) }}
set oklo = $ok

* widen the passing side until it passes; a failing passing end becomes the failing end
while $okhi < 0.5
  if $hiend > 0.5
    set held = 0
    break
  end
  if $oklo < 0.5
    set lo = "$hi"
  end
  let width = 2*$whi
  set whi = "$&width"
{{ search.passing_end(point) | indent(2, true) }}
  set x = "$hi"
{{ search.trial(point) | indent(2, true) }}
  set okhi = $ok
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
    let width = 2*$wlo
    set wlo = "$&width"
{{ search.failing_end(point) | indent(4, true) }}
    set x = "$lo"
{{ search.trial(point) | indent(4, true) }}
    set oklo = $ok
    let count = $widenings + 1
    set widenings = "$&count"
  end
end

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
let vela_{{ key }}_held = $held
let vela_{{ key }}_value = $hi
let vela_{{ key }}_steps = $steps
let vela_{{ key }}_widenings = $widenings
let vela_{{ key }}_transients = $runs
print vela_{{ key }}_held vela_{{ key }}_value vela_{{ key }}_steps vela_{{ key }}_widenings vela_{{ key }}_transients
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
{% if run.kind == "nominal" and point.criterion == "glitch" %}
set x = {{ nominal_value }}
{{ search.trial(point) }}
let vela_{{ run.key }}_passes = $ok
set x = {{ below }}
{{ search.trial(point) }}
let vela_{{ run.key }}_below_passes = $ok
let vela_{{ run.key }}_transients = $runs
print vela_{{ run.key }}_passes vela_{{ run.key }}_below_passes vela_{{ run.key }}_transients
{% elif run.kind == "nominal" %}
set x = {{ nominal_value }}
{{ search.trial(point) }}
let vela_{{ run.key }}_passes = $ok
print vela_{{ run.key }}_passes
{{ conditions(point, run.key ~ "_below", below) }}
{{ delay_at(point, run.key ~ "_delay", nominal_value) }}
{{ delay_at(point, run.key ~ "_slope_delay", slope_point) }}
let vela_{{ run.key }}_transients = $runs
print vela_{{ run.key }}_transients
{% elif run.kind == "screen" %}
{{ delay_at(point, run.key ~ "_delay", nominal_value) }}
let vela_{{ run.key }}_transients = $runs
print vela_{{ run.key }}_transients
{% else %}
{% if run.prediction is none %}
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
let vela_{{ run.key }}_held = $held
let vela_{{ run.key }}_value = $hi
let vela_{{ run.key }}_steps = $steps
let vela_{{ run.key }}_widenings = $widenings
let vela_{{ run.key }}_transients = $runs
print vela_{{ run.key }}_held vela_{{ run.key }}_value vela_{{ run.key }}_steps vela_{{ run.key }}_widenings vela_{{ run.key }}_transients
{% else %}
let pred = {{ run.prediction }}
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
