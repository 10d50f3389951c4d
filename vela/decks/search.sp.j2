* {{ cell }} {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
{% macro trial(point) %}
{% for line in point.moving %}
{{ line }}
{% endfor %}
tran {{ step }} {{ point.stop }}
{% if point.criterion == "glitch" %}
meas tran qhigh max v({{ output }}) from={{ point.settled }} to={{ point.end }}
meas tran qlow min v({{ output }}) from={{ point.settled }} to={{ point.end }}
if (qhigh < {{ point.low }}) | (qlow > {{ point.high }})
{% else %}
let tlim = {{ point.output_anchor }} + {{ point.follows }}*($x) + {{ 1 + pushout }}*$dref
set tlim = "$&tlim"
let tsettle = $tlim + 2*$tref
set tsettle = "$&tsettle"
meas tran qlim find v({{ output }}) at=$tlim
meas tran qend find v({{ output }}) at={{ point.end }}
{% if point.rise %}
meas tran qworst min v({{ output }}) from=$tsettle to={{ point.end }}
if (qlim > {{ half }}) & (qend > {{ point.final }}){% if point.glitch %} & (qworst > {{ point.glitch }}){% endif %}

{% else %}
meas tran qworst max v({{ output }}) from=$tsettle to={{ point.end }}
if (qlim < {{ half }}) & (qend < {{ point.final }}){% if point.glitch %} & (qworst < {{ point.glitch }}){% endif %}

{% endif %}
{% endif %}
  set ok = 1
else
  set ok = 0
end
{% if point.criterion != "glitch" %}
{# signed distance of the output at the limit time from half the supply, positive on the passing side #}
let fq = {{ "qlim - " ~ half if point.rise else half ~ " - qlim" }}
set fq = "$&fq"
{% endif %}
destroy all
let count = $runs + 1
set runs = "$&count"
{% endmacro %}
{% macro passing_end(point) %}
let edge = $pred + $whi
if edge > {{ point.passing_limit }}
  set hi = {{ point.passing }}
  set hiend = 1
else
  set hi = "$&edge"
  set hiend = 0
end
{% endmacro %}
{% macro failing_end(point) %}
let edge = $pred - $wlo
if edge < {{ point.failing_limit }}
  set lo = {{ point.failing }}
  set loend = 1
else
  set lo = "$&edge"
  set loend = 0
end
{% endmacro %}
.control
set numdgt=12
set held = 1
set failedpoint = -1
set failedend = 0
set v1 = 0
set v2 = 0
{% for point in points %}
{% set key = "vela_p" ~ loop.index0 %}

* point {{ loop.index0 }}: {{ point.place }}
if $held > 0.5
{% for line in point.fixed %}
  {{ line }}
{% endfor %}

{% if point.criterion == "glitch" %}
  * no reference delay where the correct result has no output edge
  set runs = 0
  set widenings = 0
{% else %}
  * reference with the edge at the passing end of the full bracket
  set x = {{ point.passing }}
{% for line in point.moving %}
  {{ line }}
{% endfor %}
  tran {{ step }} {{ point.stop }}
  meas tran dref trig v({{ point.reference_pin }}) val={{ half }} {{ point.reference_edge }}=1 td={{ point.reference_after }} targ v({{ output }}) val={{ half }} {{ point.output_edge }}=1 td={{ point.reference_after }}
  meas tran tref trig v({{ output }}) val={{ point.first }} {{ point.output_edge }}=1 td={{ point.reference_after }} targ v({{ output }}) val={{ point.second }} {{ point.output_edge }}=1 td={{ point.reference_after }}
  set dref = "$&dref"
  set tref = "$&tref"
  let {{ key }}_reference_delay = $dref
  let {{ key }}_reference_transition = $tref
  print {{ key }}_reference_delay {{ key }}_reference_transition
  destroy all
  set runs = 1
  set widenings = 0
{% endif %}

  * bracket
{% if point.bracket == "full" %}
  set hi = {{ point.passing }}
  set lo = {{ point.failing }}
  set hiend = 1
  set loend = 1
{% else %}
{% if point.bracket == "row" %}
  let pred = 2*($v1) - ($v2)
{% else %}
  let pred = {{ point.prediction }}
{% endif %}
  if pred > {{ point.highest }}
    let pred = {{ point.highest }}
  end
  if pred < {{ point.lowest }}
    let pred = {{ point.lowest }}
  end
  set pred = "$&pred"
  set whi = {{ width }}
  set wlo = {{ width }}
{{ passing_end(point) | indent(2, true) }}
{{ failing_end(point) | indent(2, true) }}
{% endif %}
  set x = "$hi"
{{ trial(point) | indent(2, true) }}
  set okhi = $ok
  set x = "$lo"
{{ trial(point) | indent(2, true) }}
  set oklo = $ok

  * widen the passing side until it passes; a failing passing end becomes the failing end
  while $okhi < 0.5
    if $hiend > 0.5
      set held = 0
      set failedpoint = {{ loop.index0 }}
      set failedend = 1
      break
    end
    if $oklo < 0.5
      set lo = "$hi"
    end
    let width = 2*$whi
    set whi = "$&width"
{{ passing_end(point) | indent(4, true) }}
    set x = "$hi"
{{ trial(point) | indent(4, true) }}
    set okhi = $ok
    let count = $widenings + 1
    set widenings = "$&count"
  end

  * widen the failing side until it fails; a passing failing end becomes the passing end
  if $held > 0.5
    while $oklo > 0.5
      if $loend > 0.5
        set held = 0
        set failedpoint = {{ loop.index0 }}
        set failedend = 0
        break
      end
      set hi = "$lo"
      let width = 2*$wlo
      set wlo = "$&width"
{{ failing_end(point) | indent(6, true) }}
      set x = "$lo"
{{ trial(point) | indent(6, true) }}
      set oklo = $ok
      let count = $widenings + 1
      set widenings = "$&count"
    end
  end

  * bisection
  if $held > 0.5
    set steps = 0
    let gap = $hi - ($lo)
    set gap = "$&gap"
    while $gap > {{ resolution }}
      let mid = ($hi + ($lo))/2
      set x = "$&mid"
{{ trial(point) | indent(6, true) }}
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
    let {{ key }}_value = $hi
    let {{ key }}_steps = $steps
    let {{ key }}_widenings = $widenings
    let {{ key }}_transients = $runs
    print {{ key }}_value {{ key }}_steps {{ key }}_widenings {{ key }}_transients
    set v2 = "$v1"
    set v1 = "$hi"
  end
end
{% endfor %}

let vela_failed_point = $failedpoint
let vela_failed_end = $failedend
print vela_failed_point vela_failed_end
.endc
.end
