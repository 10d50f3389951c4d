* {{ cell }} {{ title }}, {{ corner }}
{% include "cell.sp.j2" %}
{% for pin_name, level in levels.items() %}
v{{ pin_name|lower }} {{ pin_name }} 0 dc {{ level }}{% if pin_name == pin %} ac 1{% endif %}

{% endfor %}
{% for node, value in nodeset.items() %}
.nodeset v({{ node }})={{ value }}
{% endfor %}
.control
set numdgt=12
set index = 0
while $index < {{ points }}
  let bias = $index * {{ bias_step }}
  set bias = "$&bias"
  alter v{{ pin|lower }} dc = $bias

  * held state at this bias
  op
  let vela_output$index = v({{ output }})
  print vela_output$index
  destroy all

  * capacitance from the imaginary part of the pin current
  ac lin 1 {{ frequency }} {{ frequency }}
  let vela_capacitance$index = -imag(i(v{{ pin|lower }}))/(2*pi*{{ frequency }})
  print vela_capacitance$index
  destroy all

  let next = $index + 1
  set index = "$&next"
end
.endc
.end
