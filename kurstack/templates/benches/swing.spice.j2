* {{ cell }} swing: inverting gain of -1, output stepped across the rails, open-loop gain at each step
{%- from "benches/code.j2" import trim_sources, dut with context %}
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
let k = 0
while k < count
  let level = 2 * vcm - targets[k]
  alter vin dc = $&level
  op
  let outputs[k] = v(out)
  ac lin 1 0.1 0.1
  let gains[k] = db(abs(v(out) / v(inn)))
  destroy all
  let k = k + 1
end

* widest run of steps around the middle at or above the gain row, ends interpolated
let floor_db = {{ gain_db }}
let middle = floor(count / 2)
let low = middle
let going = 1
while going
  let going = 0
  if low > 0
    if gains[low - 1] >= floor_db
      let low = low - 1
      let going = 1
    end
  end
end
let high = middle
let going = 1
while going
  let going = 0
  if high < count - 1
    if gains[high + 1] >= floor_db
      let high = high + 1
      let going = 1
    end
  end
end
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
setplot new
let output_v = outputs
let gain_db = gains
setscale output_v
wrdata swing.data gain_db
.endc
.end
