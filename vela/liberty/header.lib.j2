library ("{{ name }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    comment : "{{ comment }}";
    time_unit : "{{ units.time_unit }}";
    voltage_unit : "{{ units.voltage_unit }}";
    leakage_power_unit : "{{ units.leakage_power_unit }}";
    current_unit : "{{ units.current_unit }}";
    pulling_resistance_unit : "{{ units.pulling_resistance_unit }}";
    capacitive_load_unit ({{ capacitive_load_unit[0] }}, "{{ capacitive_load_unit[1] }}");
{% for key, value in numbers.items() %}
    {{ key }} : {{ value }};
{% endfor %}
    default_operating_conditions : "{{ operating_conditions.name }}";
    operating_conditions ("{{ operating_conditions.name }}") {
        voltage : {{ operating_conditions.voltage }};
        process : {{ operating_conditions.process }};
        temperature : {{ operating_conditions.temperature }};
        tree_type : "{{ operating_conditions.tree_type }}";
    }
{% for pin, volts in voltage_map %}
    voltage_map ("{{ pin }}", {{ volts }});
{% endfor %}
    default_max_transition : {{ max_transition }};
    in_place_swap_mode : match_footprint;
{% for template in templates %}
    {{ template.kind }} ("{{ template.name }}") {
{% for variable in template.variables %}
        variable_{{ loop.index }} : "{{ variable }}";
{% endfor %}
{% for index in template.indices %}
        index_{{ loop.index }} ("{{ index }}");
{% endfor %}
    }
{% endfor %}
    normalized_driver_waveform ("{{ driver.template }}") {
        driver_waveform_name : "{{ driver.name }}";
        index_1 ("{{ driver.index_1 }}");
        index_2 ("{{ driver.index_2 }}");
        values ({{ driver.rows }});
    }
{% for cell in cells %}
{{ cell }}
{% endfor %}
}
