{#- one nf=1 instance a finger, repeated for units and fingers; never m= #}
{%- macro repeat(label, nets, size) -%}
{%- for unit in range(size.units) %}
{%- for finger in range(size.fingers) %}
X{{ label }}_{{ unit }}{{ finger }} {{ nets }} {{ size.model }} W={{ size.w }} L={{ size.l }} nf=1
{%- endfor %}
{%- endfor %}
{%- endmacro %}
