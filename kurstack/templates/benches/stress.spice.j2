* {{ cell }} stress: operating points of the normal and overload states, each written for kurstack stress
.param vdd={{ vdd }} vddl={{ vddl }}

vddh VDDH 0 {vdd}
* VDDL feeds the trim DAC only
vddl VDDL 0 {vddl}
vss VSS 0 0
ibias VDDH IBIAS dc {{ ibias_ua }}u

* inputs as fractions of VDDH; INN follows OUT while the follower level is 1
vinp_level INP_LEVEL 0 dc 0.5
vinn_level INN_LEVEL 0 dc 0.5
vfollower FOLLOWER 0 dc 1
binp INP 0 v = v(inp_level) * v(vddh)
binn INN 0 v = v(follower) * v(out) + (1 - v(follower)) * v(inn_level) * v(vddh)

* output held at a fraction of VDDH through 100 Ohm while the force level is 1
vforce FORCE 0 dc 0
vout_level OUT_LEVEL 0 dc 1
bforce OUT 0 i = v(force) * (v(out) - v(out_level) * v(vddh)) / 100

xdut INP INN OUT IBIAS VDDH VSS {{ cell }}
cload OUT VSS {{ cl_pf }}p

.control
set filetype=ascii
{%- for state in states %}

* {{ state.about }}
{%- for source, value in state.dc.items() %}
alter {{ source }} dc = {{ value }}
{%- endfor %}
op
write state_{{ state.name }}.raw
{%- endfor %}
.endc
.end
