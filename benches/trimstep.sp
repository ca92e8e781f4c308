picramp trim steps: SAR landing of the ramp trim from the bit currents, under mismatch

* Supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vssa vssa 0 0
Vssd vssd 0 0

* Bias
Iref 0 iref 5u
Rref iref 0 10meg
Rtrack vccd track 1k
Xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias

* Ramp held at mid-swing while running
* Vhold also drives the .ac run that measures the ramp node's capacitance at this corner.
Vhold ramp 0 dc 1.0 ac 1
* One column on the ramp, as in the model's fall bench: Cramp into its gate node, and the ramp wire.
XCramp ramp column_gate sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ copy of Cramp
Ccolumn_gate column_gate 0 30f
Rcolumn_gate column_gate 0 1g
Cramp_wire ramp 0 50f
Vpre pre 0 0
Vrun run 0 {vccd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vtrim6 trim6 0 0
Xramp vbn vbnc vtop pre run trim0 trim1 trim2 trim3 trim4 trim5 trim6 ramp vdda vssa vccd vssd picramp_ramp

.control
* Each bit alone; a word's current is then the sum of its bits. The bits share one node behind the cascode,
* so superposition holds to a small part of a step; word 63 is also run whole to check it.
* Every op makes a new plot, so the results are carried in variables.
* The ramp node's capacitance at 100 kHz, with the sink at word 0, for the target below.
ac lin 1 100k 100k
let c_ramp = abs(imag(i(vhold))) / (2 * pi * 100e3)
set c_ramp_value = "$&c_ramp"
op
let high_level = v(vccd)
set high = "$&high_level"
let sink = -i(vhold)
set sink_zero = "$&sink"
set bits = ( )
foreach name vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6
  alter $name dc = $high
  op
  let sink = -i(vhold)
  set bits = ( $bits "$&sink" )
  alter $name dc = 0
end
foreach name vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5
  alter $name dc = $high
end
op
let sink = -i(vhold)
set sink_63 = "$&sink"

* Word currents
let zero = $sink_zero
let bit = vector(7)
let index = 0
foreach level $bits
  let bit[index] = $level - zero
  let index = index + 1
end
let current = vector(128)
let word = 0
while word < 128
  let level = zero
  let bitindex = 0
  while bitindex < 7
    let weight = 2 ^ bitindex
    if (word - 2 * weight * floor(word / (2 * weight))) >= weight
      let level = level + bit[bitindex]
    end
    let bitindex = bitindex + 1
  end
  let current[word] = level
  let word = word + 1
end
let nominal = current[64]

* Steps between adjacent words
let step_max = -1
let step_min = 1
let word = 1
while word < 128
  let step = current[word] - current[word - 1]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let word = word + 1
end

* SAR landing over the trim range
* A bit is kept when its word sinks no more than the target: a faster ramp converts the calibration swing to a
* lower code, and the control clears the bit when the code is below its threshold. The excess is the target
* current that the landed word leaves unused, which is the code's distance above the threshold.
let first = current[1]
let last = current[127]
let excess_max = 0
let point = 0
while point < 300
  let target = first + (last - first) * point / 299
  let landed = 0
  let bitindex = 6
  while bitindex >= 0
    let trial = landed + 2 ^ bitindex
    if current[trial] <= target
      let landed = trial
    end
    let bitindex = bitindex - 1
  end
  let excess = target - current[landed]
  if excess > excess_max
    let excess_max = excess
  end
  let point = point + 1
end

* Word that lands on 0.5 uA
let nominal_word = 0
let bitindex = 6
while bitindex >= 0
  let trial = nominal_word + 2 ^ bitindex
  if current[trial] <= 0.5u
    let nominal_word = trial
  end
  let bitindex = bitindex - 1
end

* Word that lands on this corner's target
* The calibration sets the sink to the ramp node's capacitance times the 50 mV/us slope; the node's capacitance
* moves with the corner's MIM capacitance by about 12%. The word is given as a fraction, found by the same
* MSB-down search and then interpolated between the landed word and the next, or extrapolated by bit 0 past
* either end of the range, so a target out of range shows as a word below 0 or above 127.
let target = $c_ramp_value * 50e3
let target_landed = 0
let bitindex = 6
while bitindex >= 0
  let trial = target_landed + 2 ^ bitindex
  if current[trial] <= target
    let target_landed = trial
  end
  let bitindex = bitindex - 1
end
if target < current[0]
  let target_word = (target - current[0]) / bit[0]
else
  if target_landed > 126
    let target_word = 127 + (target - current[127]) / bit[0]
  else
    let target_word = target_landed + (target - current[target_landed]) / (current[target_landed + 1] - current[target_landed])
  end
end
let c_ramp_pf = 1e12 * $c_ramp_value
let target_na = 1e9 * target

* Figures, in percent of the sink at word 64
let landing_excess_max_pct = 100 * excess_max / nominal
let trim_step_max_pct = 100 * step_max / nominal
let trim_step_min_pct = 100 * step_min / nominal
let superposition_error_pct = 100 * (current[63] - $sink_63) / nominal
let trim_lsb_pct = 100 * bit[0] / nominal
let trim_range_low_pct = 100 * (current[0] / nominal - 1)
let trim_range_high_pct = 100 * (current[127] / nominal - 1)
let sink_word64_na = 1e9 * nominal
print bit
print landing_excess_max_pct trim_step_max_pct trim_step_min_pct trim_lsb_pct superposition_error_pct
print trim_range_low_pct trim_range_high_pct sink_word64_na nominal_word
print c_ramp_pf target_na target_word
.endc
.end
