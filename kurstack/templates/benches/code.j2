{#- the trim code's sources: each set bit at VDDL's level, and the DUT with every pin #}
{%- macro trim_sources(code) %}
* trim code {{ code }}, each set bit at VDDL
{%- for bit in range(5) %}
vtrim{{ bit }} TRIM{{ bit }} 0 {{ "{vddl}" if (code // 2 ** bit) % 2 else "0" }}
{%- endfor %}
{%- endmacro %}
{%- macro dut(inp, inn, out, cell) -%}
xdut {{ inp }} {{ inn }} {{ out }} IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 {{ cell }}
{%- endmacro %}
