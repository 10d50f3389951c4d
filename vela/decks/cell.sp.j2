.include {{ models }}
.include {{ netlist }}
.temp {{ temp }}
{% if options %}.option {{ options }}
{% endif %}
vvpwr VPWR 0 {{ vdd }}
vvpb VPB 0 {{ vdd }}
vvgnd VGND 0 0
vvnb VNB 0 0
{% for pin, pwl in sources.items() %}
v{{ pin|lower }} {{ pin }} 0 pwl({{ pwl }})
{% endfor %}
{% for pin, farads in loads.items() %}
cload_{{ pin|lower }} {{ pin }} 0 {{ farads }}
{% endfor %}
xdut {{ ports|join(' ') }} {{ cell }}
