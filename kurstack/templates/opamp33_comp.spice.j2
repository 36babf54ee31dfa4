* opamp33_comp: Miller capacitor in series with the nulling resistor
{%- set c = comp.capacitor %}
{%- set r = comp.resistor %}

.subckt opamp33_comp OUT1 OUT VSS
XCC NC OUT {{ c.model }} W={{ c.w }} L={{ c.l }}
XRZ OUT1 NC VSS {{ r.model }} W={{ r.w }} L={{ r.l }}
.ends opamp33_comp
