* {{ cell }} swing: inverting gain of -1, output stepped across the rails, open-loop gain every 100 mV and at each edge
{%- from "benches/code.j2" import trim_sources, dut with context %}
{%- macro gain_point() %}
let level = 2 * vcm - targets[k]
alter vin dc = $&level
ac lin 1 0.1 0.1
let outputs[k] = op1.v(out)
let gains[k] = db(abs(ac1.v(out) / ac1.v(inn)))
let simulated[k] = 1
destroy all
{%- endmacro %}
.param vdd={{ vdd }} vddl={{ vddl }}
.param vcm={vdd/2}
.csparam vdd={vdd}
.csparam vcm={vcm}

vddh VDDH 0 {vdd}
vddl VDDL 0 {vddl}
vss VSS 0 0
{{- trim_sources(code) }}
ibias VDDH IBIAS {{ ibias_ua }}u
vinp INP 0 {vcm}
vin IN 0 dc {vcm} ac 1
rin IN INN 100k
rfeedback INN OUT 100k
{{ dut('INP', 'INN', 'OUT', cell) }}
cload OUT VSS {{ cl_pf }}p

.control
* output targets every 20 mV from 20 mV off each rail; OUT = 2 vcm - v(IN)
let step = 0.02
let count = floor((vdd - 2 * step) / step) + 1
let targets = step + step * vector(count)
let outputs = targets * 0
let gains = targets * 0
let simulated = targets * 0
let floor_db = {{ gain_db }}
let stride = 5
let middle = floor(count / 2)

* the output level is read from the ac point's own operating point, because a dc sweep of this
* block falls back to gmin stepping at every step and saves no time
* each point's plots are destroyed after use, so they are named op1 and ac1 every time, and a
* missing plot is an error that voids the run
option keepopinfo

* every ac point solves its operating point from scratch (about a second of CPU), so the gain is
* taken every 100 mV out from the middle, and on the 20 mV grid only next to the first step under the row
let k = middle
{{- gain_point() }}

* coarse pass down, then the steps below the last point at or above the row
let low = middle
let going = 1
while going
  let going = 0
  if low > 0
    let k = low - stride
    if k < 0
      let k = 0
    end
{{- gain_point() | indent(4) }}
    if gains[k] >= floor_db
      let low = k
      let going = 1
    end
  end
end
let going = 1
while going
  let going = 0
  if low > 0
    let k = low - 1
    if simulated[k] = 0
{{- gain_point() | indent(6) }}
    end
    if gains[k] >= floor_db
      let low = k
      let going = 1
    end
  end
end

* coarse pass up, then the steps above the last point at or above the row
let high = middle
let going = 1
while going
  let going = 0
  if high < count - 1
    let k = high + stride
    if k > count - 1
      let k = count - 1
    end
{{- gain_point() | indent(4) }}
    if gains[k] >= floor_db
      let high = k
      let going = 1
    end
  end
end
let going = 1
while going
  let going = 0
  if high < count - 1
    let k = high + 1
    if simulated[k] = 0
{{- gain_point() | indent(6) }}
    end
    if gains[k] >= floor_db
      let high = k
      let going = 1
    end
  end
end

* ends interpolated to the row
let bottom = outputs[low]
if low > 0
  let share = (floor_db - gains[low - 1]) / (gains[low] - gains[low - 1])
  let bottom = outputs[low - 1] + share * (outputs[low] - outputs[low - 1])
end
let top = outputs[high]
if high < count - 1
  let share = (gains[high] - floor_db) / (gains[high] - gains[high + 1])
  let top = outputs[high] + share * (outputs[high + 1] - outputs[high])
end

* a middle step below the row leaves no span
let swing_vpp = (top - bottom) * (gains[middle] >= floor_db)
let out_low_v = bottom
let out_high_v = top
let gain_middle_db = gains[middle]
print swing_vpp out_low_v out_high_v gain_middle_db

* the simulated steps alone, in output order
setplot new
let size = 0
let k = 0
while k < count
  let size = size + simulated[k]
  let k = k + 1
end
let output_v = vector(size)
let gain_db = vector(size)
let j = 0
let k = 0
while k < count
  if simulated[k]
    let output_v[j] = outputs[k]
    let gain_db[j] = gains[k]
    let j = j + 1
  end
  let k = k + 1
end
setscale output_v
wrdata swing.data gain_db
.endc
.end
