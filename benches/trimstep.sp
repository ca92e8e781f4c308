picramp trim steps: unit currents of the unary trim and the calibration's landing, under mismatch
.include $ROOT/benches/lib/picramp_unit_lines.spice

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
XCramp ramp column_gate sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72 $ copy of Cramp
Ccolumn_gate column_gate 0 30f
Rcolumn_gate column_gate 0 1g
Cramp_wire ramp 0 50f
Vpre pre 0 0
Vrun run 0 {vccd}
Xramp vbn vbnc vtop pre run ramp vdda vssa vccd vssd picramp_ramp

* Unit lines from the word on vword
Vword word 0 0
Xlines word vccd picramp_unit_lines

.control
* The ramp node's capacitance at 100 kHz, with the sink at word 0
ac lin 1 100k 100k
let c_ramp = abs(imag(i(vhold))) / (2 * pi * 100e3)
set c_ramp_value = "$&c_ramp"

* Word 0: the sink's fixed part, and each off switch's leakage
op
let sink_zero = -i(vhold)
let leak = vector(128)
let k = 1
while k < 128
  set index = "$&k"
  let leak[k] = @m.xramp.xw{$index}.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
let leak[0] = 0
set op_zero = "$curplot"

* Word 64, whole, to check the sum below
alter vword dc = 64
op
let sink_64 = -i(vhold)
set op_middle = "$curplot"

* Word 127: every unit's own current
alter vword dc = 127
op
let sink_127 = -i(vhold)
let unit = vector(128)
let k = 1
while k < 128
  set index = "$&k"
  let unit[k] = @m.xramp.xu{$index}.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
let unit[0] = 0
let zero = {$op_zero}.sink_zero
let leak = {$op_zero}.leak
let middle = {$op_middle}.sink_64

* Word currents
* A unit that turns on adds its own current and removes its switch's leakage. The summing node sags a little
* as the sink's current grows, which lowers the fixed part, so the steps are scaled to the whole span measured.
let gain = (sink_127 - zero) / (mean(unit) * 128 - mean(leak) * 128)
let current = vector(128)
let current[0] = zero
let k = 1
while k < 128
  let current[k] = current[k - 1] + gain * (unit[k] - leak[k])
  let k = k + 1
end
let superposition_error_pct = 100 * (current[64] - middle) / middle

* Target of this corner
* The calibration sets the sink to the ramp node's capacitance times the 50 mV/us slope.
let target = $c_ramp_value * 50e3

* Steps, in percent of the calibrated slope
let step_max = 0
let step_min = 1
let k = 1
while k < 128
  let step = current[k] - current[k - 1]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let k = k + 1
end

* Landing
* The search keeps a bit when the calibration code is at least 998.5 counts, read to half a count, so a word whose
* code is 999 or more is always kept, one below 998 always cleared, and one in between either way; the landing is
* the largest word kept. It lands furthest fast (code 998) at 1000/998 of the target whatever the word, and
* furthest slow on word w when word w + 1 just misses 999, at 1 - I(w) / (0.999 I(w + 1)).
let fast_max = 1000 / 998 - 1
let slow = vector(128)
let k = 0
while k < 127
  let slow[k] = 1 - current[k] / (0.999 * current[k + 1])
  let k = k + 1
end
let slow[127] = 0

* Word of this corner's target, as a fraction
* The same search at the target, interpolated to the next word, or extrapolated by the mean unit past either end,
* so a target out of range shows as a word below 0 or above 127.
let landed = 0
let weight = 64
while weight >= 1
  if current[landed + weight] <= target
    let landed = landed + weight
  end
  let weight = weight / 2
end
let unit_mean = (current[127] - current[0]) / 127
if target < current[0]
  let target_word = (target - current[0]) / unit_mean
else
  if landed > 126
    let target_word = 127 + (target - current[127]) / unit_mean
  else
    let target_word = landed + (target - current[landed]) / (current[landed + 1] - current[landed])
  end
end
let next_word = landed + 1
if landed > 126
  let next_word = 127
  let landed = 126
end
let step_landing = current[next_word] - current[landed]

* Slow side over the words this corner's calibration reaches
* That is the target word and 16 words either side, four times the sink chain's sigma over mismatch, clipped to
* the range. Across the whole range the slow side is largest at word 0, where a unit is 0.39% of the sink.
let first_word = floor(target_word) - 16
let last_word = floor(target_word) + 17
if first_word < 0
  let first_word = 0
end
if last_word > 127
  let last_word = 127
end
let slow_max = 0
let slow_range_max = 0
let k = 0
while k < 127
  if slow[k] > slow_range_max
    let slow_range_max = slow[k]
  end
  if k >= first_word
    if k < last_word
      if slow[k] > slow_max
        let slow_max = slow[k]
      end
    end
  end
  let k = k + 1
end

* Figures
let landing_error_max_pct = 100 * fast_max
if slow_max > fast_max
  let landing_error_max_pct = 100 * slow_max
end
let landing_fast_max_pct = 100 * fast_max
let landing_slow_max_pct = 100 * slow_max
let landing_slow_range_max_pct = 100 * slow_range_max
let step_max_pct = 100 * step_max / target
let step_min_pct = 100 * step_min / target
let step_landing_pct = 100 * step_landing / target
let unit_mean_na = 1e9 * unit_mean
let leakage_word0_pa = 1e12 * mean(leak) * 128
let range_low_pct = 100 * (current[0] / target - 1)
let range_high_pct = 100 * (current[127] / target - 1)
let sink_word0_na = 1e9 * current[0]
let sink_word64_na = 1e9 * middle
let sink_word127_na = 1e9 * current[127]
let c_ramp_pf = 1e12 * $c_ramp_value
let target_na = 1e9 * target
print landing_error_max_pct landing_fast_max_pct landing_slow_max_pct landing_slow_range_max_pct first_word last_word
print step_max_pct step_min_pct step_landing_pct unit_mean_na leakage_word0_pa superposition_error_pct
print range_low_pct range_high_pct sink_word0_na sink_word64_na sink_word127_na
print c_ramp_pf target_na target_word
.endc
.end
