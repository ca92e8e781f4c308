picramp trim steps: SAR landing of the ramp trim from the bit and segment currents, under mismatch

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
Vhold ramp 0 1.0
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

* Copy of the ramp capacitor, for the current that this corner's capacitance needs
Vreplica replica 0 dc 0 ac 1
XCreplica1 replica vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCreplica2 replica vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCreplica3 replica vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCreplica4 replica vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCreplica5 replica vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCreplica6 replica vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCreplica7 replica vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCreplica8 replica vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

.control
* Words 1, 2, 4 and 8 give the binary bits and words 16 to 112 the thermometer segments; every other word is
* their sum. The groups share one node behind the cascode, so superposition holds to a small part of a step;
* words 63 and 127 are also run whole to check it. Every op makes a new plot, so results ride in variables.
op
let high_level = v(vccd)
set high = "$&high_level"
let sink = -i(vhold)
set sink_zero = "$&sink"

set bits = ( )
foreach name vtrim0 vtrim1 vtrim2 vtrim3
  alter $name dc = $high
  op
  let sink = -i(vhold)
  set bits = ( $bits "$&sink" )
  alter $name dc = 0
end

set levels = ( )
foreach code 1 2 3 4 5 6 7
  let b4 = $code - 2 * floor($code / 2)
  let b5 = floor($code / 2) - 2 * floor($code / 4)
  let b6 = floor($code / 4)
  let v4 = b4 * $high
  let v5 = b5 * $high
  let v6 = b6 * $high
  alter vtrim4 dc = v4
  alter vtrim5 dc = v5
  alter vtrim6 dc = v6
  op
  let sink = -i(vhold)
  set levels = ( $levels "$&sink" )
end

foreach name vtrim0 vtrim1 vtrim2 vtrim3
  alter $name dc = $high
end
op
let sink = -i(vhold)
set sink_127 = "$&sink"
alter vtrim6 dc = 0
op
let sink = -i(vhold)
set sink_63 = "$&sink"

* Capacitance of this corner
ac lin 1 100k 100k
let c_ramp = abs(i(vreplica)) / (2 * pi * 100k)
set c_ramp = "$&c_ramp"

* Word currents
let zero = $sink_zero
let bit = vector(4)
let index = 0
foreach level $bits
  let bit[index] = $level - zero
  let index = index + 1
end
let upper = vector(8)
let index = 1
foreach level $levels
  let upper[index] = $level - zero
  let index = index + 1
end
let current = vector(128)
let word = 0
while word < 128
  let level = zero + upper[floor(word / 16)]
  let bitindex = 0
  while bitindex < 4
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

* Landing words
* The corner's target is its ramp capacitance plus about 76 fF of column and wire load at 50 mV/us.
let landing_target = ($c_ramp + 76f) * 50k
let nominal_word = 0
let landing_word = 0
let bitindex = 6
while bitindex >= 0
  let trial = nominal_word + 2 ^ bitindex
  if current[trial] <= 0.5u
    let nominal_word = trial
  end
  let trial = landing_word + 2 ^ bitindex
  if current[trial] <= landing_target
    let landing_word = trial
  end
  let bitindex = bitindex - 1
end

* Figures, in percent of the sink at word 64
let landing_excess_max_pct = 100 * excess_max / nominal
let trim_step_max_pct = 100 * step_max / nominal
let trim_step_min_pct = 100 * step_min / nominal
let trim_lsb_pct = 100 * (current[127] - current[0]) / 127 / nominal
let superposition_error_pct = 100 * max(abs(current[63] - $sink_63), abs(current[127] - $sink_127)) / nominal
let trim_range_low_pct = 100 * (current[0] / nominal - 1)
let trim_range_high_pct = 100 * (current[127] / nominal - 1)
let sink_word64_na = 1e9 * nominal
let landing_target_na = 1e9 * landing_target
let c_ramp_pf = 1e12 * $c_ramp
print bit upper
print landing_excess_max_pct trim_step_max_pct trim_step_min_pct trim_lsb_pct superposition_error_pct
print trim_range_low_pct trim_range_high_pct sink_word64_na nominal_word
print landing_word landing_target_na c_ramp_pf
.endc
.end
