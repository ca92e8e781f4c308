* picramp bias, ramp and comparator start-up from a supply ramp
.include $ROOT/benches/lib/picramp_unit_lines.spice

* supplies ramp together in 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
vccd vccd 0 pwl(0 0 1u {vccd})
vssa vssa 0 0
vssd vssd 0 0
vbias_supply vdda vdda_bias 0
vcomparator_supply vdda vdda_comparator 0
vsink vsink vssa 0

* reference current with its source impedance
iref 0 iref 5u
rref iref 0 10meg
cref iref 0 1p

* track is high while reset holds the control
rtrack vccd track 1k
xbias iref track vbn vbnc vbp vbpc vtop vdda_bias vssa vccd vssd picramp_bias

* ramp held in precharge at word 127, every unit on
rpre vccd pre 1k
rrun run vssd 1k
vword word 0 127
xlines word vccd picramp_unit_lines
xramp vbn vbnc vtop pre run ramp vdda vsink vccd vssd picramp_ramp

* comparator on the pixel, as in reset
vpix pix_source 0 1.0
rpix pix_source vpix 5k
cpix vpix 0 2p
vcal cal_source 0 0.5
rcal cal_source vcal 1k
rsel_pix vccd sel_pix 1k
rsel_cal sel_cal vssd 1k
rsel_gnd sel_gnd vssd 1k
raz az vssd 1k
xcomparator vpix vcal ramp sel_pix sel_cal sel_gnd az vbp comp vdda_comparator vssa vccd vssd
+ picramp_comparator

* estimated wire loads
xwires ramp vtop vbn vbnc vbp vbpc comp pre run az track sel_pix sel_cal sel_gnd vssa picramp_column_wires

.option method=gear

.control
set num_threads=1
tran 5n 16u 0 10n
let n = length(time)
let index = vector(n)
let ramp_end = 1u

let comparator_current = i(vcomparator_supply)
let sink_current = i(vsink)
let bias_current = i(vbias_supply)
let level = v(vtop)

* last sample outside 1% of the final value
let final = comparator_current[n-1]
let last = vecmax((abs(comparator_current - final) gt 0.01*abs(final))*index)
let settle_comparator_us = (time[last+1] - ramp_end)*1e6

let final = sink_current[n-1]
let last = vecmax((abs(sink_current - final) gt 0.01*abs(final))*index)
let settle_sink_us = (time[last+1] - ramp_end)*1e6

let final = bias_current[n-1]
let last = vecmax((abs(bias_current - final) gt 0.01*abs(final))*index)
let settle_bias_us = (time[last+1] - ramp_end)*1e6

let final = level[n-1]
let last = vecmax((abs(level - final) gt 0.01*abs(final))*index)
let settle_vtop_us = (time[last+1] - ramp_end)*1e6

* Drift over the last 2 us
* Settling is judged against the run's last sample, so a node still moving at the end would pass. Any current
* or level that moves by more than 0.1% in the last 2 us leaves settle_us unprinted, and the row fails.
let drift_start = vecmax((time lt (time[n-1] - 2u)) * index)
let drift_sink = abs(sink_current[n-1] - sink_current[drift_start]) / abs(sink_current[n-1])
let drift_bias = abs(bias_current[n-1] - bias_current[drift_start]) / abs(bias_current[n-1])
let drift_vtop = abs(level[n-1] - level[drift_start]) / abs(level[n-1])
let drift_pct = max(max(drift_sink, drift_bias), drift_vtop) * 100
print drift_pct

let settle_us = max(max(max(settle_comparator_us, settle_sink_us), max(settle_bias_us, settle_vtop_us)), 0)
if drift_pct lt 0.1
  print settle_us
else
  echo "still moving at the end of the run"
end
print settle_comparator_us settle_sink_us settle_bias_us settle_vtop_us
let vtop_v = level[n-1]
let comparator_ua = comparator_current[n-1]*1e6
let sink_ua = sink_current[n-1]*1e6
let bias_ua = bias_current[n-1]*1e6
print vtop_v comparator_ua sink_ua bias_ua
let vbn_v = v(vbn)[n-1]
let vbnc_v = v(vbnc)[n-1]
let vbp_v = v(vbp)[n-1]
let vbpc_v = v(vbpc)[n-1]
print vbn_v vbnc_v vbp_v vbpc_v
.endc
.end
