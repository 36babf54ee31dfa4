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

{#- starting guesses of the operating point, as written by benches.operating_guesses #}
{%- macro nodesets(guesses) %}
{%- if guesses %}

* Every op starts from the schematic's operating point at tt and the mid code, carried to the op's
* own VDDH and common mode along the slopes that it has there. Newton then converges in a few
* iterations, where gmin stepping from zero takes some 1800. The nets that follow the code are left
* out, and ngspice passes over a net that a netlist lacks.
{%- for node, expression in guesses %}
.nodeset v({{ node }})={{ expression }}
{%- endfor %}
{%- endif %}
{%- endmacro %}
