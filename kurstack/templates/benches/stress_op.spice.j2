{#- the stress bench's operating points alone, for the row that holds them and its planted fault #}
{%- set states = states | selectattr("analysis", "equalto", "op") | list %}
{%- set about = "normal and overload operating points" %}
{%- include "benches/stress.spice.j2" %}
