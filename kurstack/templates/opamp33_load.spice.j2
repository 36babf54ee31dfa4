* opamp33_load: wide-swing cascode mirror of thin pmos under thick pmos cascodes
{%- set m = load.mirror %}
{%- set c = load.cascode %}
{%- set k = load.clamp %}

.subckt opamp33_load VDDH VBP MIR OUT1 LA LB
* mirror
{%- for unit in range(m.units) %}
{%- for finger in range(m.fingers) %}
XM5_{{ unit }}{{ finger }} LA MIR VDDH VDDH {{ m.model }} W={{ m.w }} L={{ m.l }} nf=1
{%- endfor %}
{%- endfor %}
{%- for unit in range(m.units) %}
{%- for finger in range(m.fingers) %}
XM6_{{ unit }}{{ finger }} LB MIR VDDH VDDH {{ m.model }} W={{ m.w }} L={{ m.l }} nf=1
{%- endfor %}
{%- endfor %}
* row-end dummies
{%- for dummy in range(2) %}
{%- for finger in range(m.dummy_fingers) %}
XMD_{{ dummy }}{{ finger }} VDDH VDDH VDDH VDDH {{ m.model }} W={{ m.w }} L={{ m.l }} nf=1
{%- endfor %}
{%- endfor %}
* cascodes
{%- for finger in range(c.fingers) %}
XM7_{{ finger }} MIR VBP LA VDDH {{ c.model }} W={{ c.w }} L={{ c.l }} nf=1
{%- endfor %}
{%- for finger in range(c.fingers) %}
XM8_{{ finger }} OUT1 VBP LB VDDH {{ c.model }} W={{ c.w }} L={{ c.l }} nf=1
{%- endfor %}
* load-node clamps, off while the mirror conducts
{%- for finger in range(k.fingers) %}
XMC5_{{ finger }} LA LA VDDH VDDH {{ k.model }} W={{ k.w }} L={{ k.l }} nf=1
{%- endfor %}
{%- for finger in range(k.fingers) %}
XMC6_{{ finger }} LB LB VDDH VDDH {{ k.model }} W={{ k.w }} L={{ k.l }} nf=1
{%- endfor %}
.ends opamp33_load
