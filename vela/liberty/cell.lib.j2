{% macro table(kind, template, axes, rows, sigma_type="") %}
{{ kind }} ("{{ template }}") {
{% if sigma_type %}
    sigma_type : "{{ sigma_type }}";
{% endif %}
{% for axis in axes %}
    index_{{ loop.index }} ("{{ axis }}");
{% endfor %}
    values ({{ rows }});
}
{% endmacro %}
    cell ("{{ cell }}") {
        area : {{ area }};
        cell_footprint : "{{ footprint }}";
        cell_leakage_power : {{ cell_leakage }};
{% if clock_gating %}
        clock_gating_integrated_cell : "{{ clock_gating }}";
{% endif %}
        driver_waveform_rise : "{{ driver }}";
        driver_waveform_fall : "{{ driver }}";
{% for state in leakage %}
        leakage_power () {
            when : "{{ state.when }}";
            value : {{ state.value }};
        }
{% endfor %}
{% if storage.group == "statetable" %}
        statetable ("{{ storage.inputs|join(' ') }}", "{{ storage.variables|join(' ') }}") {
            table : "{{ storage.table }}";
        }
{% else %}
        {{ storage.group }} ("{{ storage.variables|join('", "') }}") {
{% for key, value in storage.attributes.items() %}
            {{ key }} : "{{ value }}";
{% endfor %}
        }
{% endif %}
{% for pg in pg_pins %}
        pg_pin ("{{ pg.name }}") {
            pg_type : "{{ pg.type }}";
            voltage_name : "{{ pg.name }}";
{% if pg.bias %}
            related_bias_pin : "{{ pg.bias }}";
{% else %}
            physical_connection : "device_layer";
{% endif %}
        }
{% endfor %}
{% for pin in pins %}
        pin ("{{ pin.name }}") {
            direction : "{{ pin.direction }}";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
{% for key, value in pin.attributes.items() %}
            {{ key }} : {{ value }};
{% endfor %}
{% for power in pin.power %}
            internal_power () {
{% if power.related %}
                related_pin : "{{ power.related }}";
{% endif %}
{% for table_item in power.tables %}
                {{ table(table_item.kind, table_item.template, table_item.axes, table_item.rows)|indent(16, true) }}
{% endfor %}
            }
{% endfor %}
{% for timing in pin.timings %}
            timing () {
                related_pin : "{{ timing.related }}";
                timing_type : "{{ timing.type }}";
{% if timing.sense %}
                timing_sense : "{{ timing.sense }}";
{% endif %}
{% if timing.when %}
                when : "{{ timing.when }}";
{% endif %}
{% if timing.sdf_cond %}
                sdf_cond : "{{ timing.sdf_cond }}";
{% endif %}
{% for table_item in timing.tables %}
                {{ table(table_item.kind, table_item.template, table_item.axes, table_item.rows, table_item.sigma_type)|indent(16, true) }}
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
{% if test_cell %}
        test_cell () {
            {{ test_cell.storage.group }} ("{{ test_cell.storage.variables|join('", "') }}") {
{% for key, value in test_cell.storage.attributes.items() %}
                {{ key }} : "{{ value }}";
{% endfor %}
            }
{% for pin in test_cell.pins %}
            pin ("{{ pin.name }}") {
{% for key, value in pin.attributes.items() %}
                {{ key }} : {{ value }};
{% endfor %}
            }
{% endfor %}
        }
{% endif %}
    }
