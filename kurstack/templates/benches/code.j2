{#- the trim code's sources: each set bit at VDDL's level, and the DUT with every pin #}
{%- macro trim_sources(code) %}
{%- if trim_pins %}
* trim code {{ code }}, each set bit at VDDL
{%- for bit in range(5) %}
vtrim{{ bit }} TRIM{{ bit }} 0 {{ "{vddl}" if (code // 2 ** bit) % 2 else "0" }}
{%- endfor %}
{%- endif %}
{%- endmacro %}
{%- macro dut(inp, inn, out, cell) -%}
{%- if trim_pins -%}
xdut {{ inp }} {{ inn }} {{ out }} IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 {{ cell }}
{%- else -%}
xdut {{ inp }} {{ inn }} {{ out }} IBIAS VDDH VSS {{ cell }}
{%- endif -%}
{%- endmacro %}
