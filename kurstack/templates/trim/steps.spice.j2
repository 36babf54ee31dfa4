* {{ cell }} trim steps without mismatch: follower with {{ cl_pf }} pF at codes {{ codes | join(", ") }}
{%- from "benches/code.j2" import trim_sources, dut, nodesets with context %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param level_vdd={vdd} level_vcm={vdd/2}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(0) }}
vinp INP 0 {vdd/2}
ibias VDDH IBIAS {{ ibias_ua }}u
{{ dut("INP", "OUT", "OUT", cell) }}
cload OUT VSS {{ cl_pf }}p

* Newton stops once no node moves by more than reltol of its level, over a millivolt at OUT at the
* default of 1e-3, so the offsets are solved at 1e-6.
.option reltol=1e-6
{{- nodesets(guesses) }}

.control
{%- for code in codes %}
{%- for bit in range(5) %}
alter vtrim{{ bit }} dc = {{ vddl if (code // 2 ** bit) % 2 else 0 }}
{%- endfor %}
op
let offset_0_{{ code }} = (v(out) - v(inp)) * 1e3
print offset_0_{{ code }}
{%- endfor %}
* one unit sink's transconductance over its current, for the DAC's own mismatch
let unit_gm_id = @m.xdut.xtrim.xmu0_0_00.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xtrim.xmu0_0_00.msky130_fd_pr__nfet_01v8[id]
print unit_gm_id
.endc
.end
