* {{ cell }} stress: {{ about | default("normal and overload operating points, a follower let go from VDDH and both supply-ramp orders") }} at four trim codes, each written for kurstack stress
.param vdd={{ vdd }} vddl={{ vddl }}
* the control section reads the supply levels under names that no node of the deck has,
* because $&name would take a node's vector from the last plot instead
.csparam vddh_level={vdd} vddl_level={vddl}

* every source that a transient moves carries a pwl, which the control section sets
vddh VDDH 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddl VDDL 0 dc {vddl} pwl(0 {vddl} 1 {vddl})
vss VSS 0 0
ibias VDDH IBIAS dc {{ ibias_ua }}u

* on the ramps IBIAS follows VDDH, with 0.2 V of compliance below it
vfollow FOLLOW 0 dc 0 pwl(0 0 1 0)
bibias VDDH IBIAS i = {{ ibias_ua }}u * v(follow) * min(max(v(vddh) / {vdd}, 0), 1) * min(max((v(vddh) - v(ibias)) / 0.2, 0), 1)

* inputs as fractions of VDDH; INN follows OUT while the follower level is 1
vinp_level INP_LEVEL 0 dc 0.5 pwl(0 0.5 1 0.5)
vinn_level INN_LEVEL 0 dc 0.5 pwl(0 0.5 1 0.5)
vfollower FOLLOWER 0 dc 1 pwl(0 1 1 1)
binp INP 0 v = v(inp_level) * v(vddh)
binn INN 0 v = v(follower) * v(out) + (1 - v(follower)) * v(inn_level) * v(vddh)

* output held at a fraction of VDDH through 100 Ohm while the force level is 1
vforce FORCE 0 dc 0 pwl(0 0 1 0)
vout_level OUT_LEVEL 0 dc 1 pwl(0 1 1 1)
bforce OUT 0 i = v(force) * (v(out) - v(out_level) * v(vddh)) / 100

* trim code: each set bit rides on VDDL, as 1.8 V logic would
{%- for bit in range(5) %}
vcode{{ bit }} CODE{{ bit }} 0 dc 0
btrim{{ bit }} TRIM{{ bit }} 0 v = v(code{{ bit }}) * v(vddl)
{%- endfor %}

xdut INP INN OUT IBIAS VDDH VDDL VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 {{ cell }}
cload OUT VSS {{ cl_pf }}p

.control
set filetype=ascii
{%- for state in states %}

* {{ state.about }}
{%- for source, value in state.dc.items() %}
alter {{ source }} dc = {{ value }}
{%- endfor %}
{%- for source, points in state.pwl.items() %}
alter @{{ source }}[pwl] = [ {{ points }} ]
{%- endfor %}
{{ state.analysis }}
write state_{{ state.name }}.raw
{%- endfor %}
.endc
.end
