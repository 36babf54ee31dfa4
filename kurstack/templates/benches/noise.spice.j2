* {{ cell }} noise: input-referred density of the unity-gain follower
{%- from "benches/code.j2" import trim_sources, dut with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(code) }}
ibias VDDH IBIAS {{ ibias_ua }}u
vinp INP 0 dc {vcm} ac 1
{{ dut('INP', 'OUT', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

.control
* ten points a decade from 100 Hz, so 1 kHz and 1 MHz are points 10 and 40; the last argument
* keeps each device's contribution
noise v(out) vinp dec 10 100 100meg 1
setplot noise1
let en_1khz_nv = inoise_spectrum[10] * 1e9
let en_1mhz_nv = inoise_spectrum[40] * 1e9
let grid_1khz = frequency[10]
let grid_1mhz = frequency[40]
print en_1khz_nv en_1mhz_nv grid_1khz grid_1mhz
set filetype=ascii
write noise.raw
.endc
.end
