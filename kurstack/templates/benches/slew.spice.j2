* {{ cell }} slew: 1 V step up and down at the input of the unity-gain follower
{%- from "benches/code.j2" import trim_sources, dut with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}
.csparam vcm={vcm}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(code) }}
ibias VDDH IBIAS {{ ibias_ua }}u
vinp INP 0 pulse({vcm - 0.5} {vcm + 0.5} 100n 1n 1n 1u 10u)
{{ dut('INP', 'OUT', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

.control
tran 0.5n 2.2u

* rates between 20 % and 80 % of the step
let moved = v(out) - vcm
meas tran rise_start when moved=-0.3 rise=1
meas tran rise_end when moved=0.3 rise=1
meas tran fall_start when moved=0.3 fall=1
meas tran fall_end when moved=-0.3 fall=1
let rise_vus = 0.6 / (rise_end - rise_start) / 1e6
let fall_vus = 0.6 / (fall_end - fall_start) / 1e6
let slew_vus = min(rise_vus, fall_vus)
print slew_vus rise_vus fall_vus
wrdata slew.data v(inp) v(out)
.endc
.end
