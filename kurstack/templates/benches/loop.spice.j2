* {{ cell }} loop gain: unity-gain follower with {{ cl_pf }} pF, loop broken at INN by double injection
{%- from "benches/code.j2" import trim_sources, dut with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(code) }}
vinp INP 0 {vcm}
ibias VDDH IBIAS {{ ibias_ua }}u
{{ dut('INP', 'INN', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

* voltage and current injection at the inverting input
vinject INN OUT dc 0 ac 1
iinject VSS INN dc 0 ac 0

.control
ac dec 50 0.1 10g
alter vinject ac = 0
alter iinject ac = 1
ac dec 50 0.1 10g

* Middlebrook's combination of the voltage and current return ratios
let voltage_ratio = -ac1.v(out) / ac1.v(inn)
let current_ratio = i(vinject) / (1 - i(vinject))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let gain = db(loop)
let phase = 180 / pi * cph(loop)

meas ac gain_low find gain at=1
meas ac unity when gain=0 fall=1
meas ac phase_unity find phase when gain=0 fall=1
let dc_gain_db = gain_low
let ugf_mhz = unity / 1e6
let pm_deg = 180 + phase_unity
print dc_gain_db ugf_mhz pm_deg
wrdata loop.data gain phase
.endc
.end
