* opamp33_input: thin nmos pair in an isolated p-well under thick nmos cascodes
{%- set p = input.pair %}
{%- set c = input.cascode %}
{%- set b = input.bleed %}

.subckt opamp33_input INP INN TAIL VBC2 MIR OUT1 VDDH VSS
* pair, body on the tail
{%- for unit in range(p.units) %}
{%- for finger in range(p.fingers) %}
XM1_{{ unit }}{{ finger }} N1 INN TAIL TAIL {{ p.model }} W={{ p.w }} L={{ p.l }} nf=1
{%- endfor %}
{%- endfor %}
{%- for unit in range(p.units) %}
{%- for finger in range(p.fingers) %}
XM2_{{ unit }}{{ finger }} N2 INP TAIL TAIL {{ p.model }} W={{ p.w }} L={{ p.l }} nf=1
{%- endfor %}
{%- endfor %}
* row-end dummies
{%- for dummy in range(4) %}
{%- for finger in range(p.dummy_fingers) %}
XMD_{{ dummy }}{{ finger }} TAIL TAIL TAIL TAIL {{ p.model }} W={{ p.w }} L={{ p.l }} nf=1
{%- endfor %}
{%- endfor %}
* cascodes, each body on its own source
{%- for finger in range(c.fingers) %}
XM3_{{ finger }} MIR VBC2 N1 N1 {{ c.model }} W={{ c.w }} L={{ c.l }} nf=1
{%- endfor %}
{%- for finger in range(c.fingers) %}
XM4_{{ finger }} OUT1 VBC2 N2 N2 {{ c.model }} W={{ c.w }} L={{ c.l }} nf=1
{%- endfor %}
* bleeds that keep M3 and M4 conducting while their pair device is off
XRB1 N1 TAIL VSS {{ b.model }} W={{ b.w }} L={{ b.l }}
XRB2 N2 TAIL VSS {{ b.model }} W={{ b.w }} L={{ b.l }}
.ends opamp33_input
