* picramp bias and vtop start-up from a supply ramp

* supplies ramp together in 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
vccd vccd 0 pwl(0 0 1u {vccd})
vssa vssa 0 0
vssd vssd 0 0
vbias_supply vdda vdda_bias 0
vunit_supply vdda vdda_unit 0
vload_supply vdda vdda_load 0
vsink vsink vssa 0

* reference current with its source impedance
iref 0 iref 5u
rref iref 0 10meg
cref iref 0 1p

rtrack vccd track 1k
xbias iref track vbn vbnc vbp vbpc vtop vdda_bias vssa vccd vssd picramp_bias

* ramp held in precharge at trim 64
rpre vccd pre 1k
rrun run vssd 1k
rtrim6 vccd trim6 1k
rtrim5 trim5 vssd 1k
rtrim4 trim4 vssd 1k
rtrim3 trim3 vssd 1k
rtrim2 trim2 vssd 1k
rtrim1 trim1 vssd 1k
rtrim0 trim0 vssd 1k
xramp vbn vbnc vtop pre run trim0 trim1 trim2 trim3 trim4 trim5 trim6 ramp vdda vsink vccd vssd picramp_ramp
cramp_column ramp column_gate 200f
ccolumn_gate column_gate 0 30f

* comparator stand-in, nine vbp units into half the supply
edrain drain 0 vdda 0 0.5
vunit unit_drain drain 0
xunit unit_drain vbp vdda_unit vdda_unit sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1 drain vbp vdda_load vdda_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 drain vbp vdda_load vdda_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 drain vbp vdda_load vdda_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 drain vbp vdda_load vdda_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 drain vbp vdda_load vdda_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 drain vbp vdda_load vdda_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 drain vbp vdda_load vdda_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8 drain vbp vdda_load vdda_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_vbp vbp 0 20f
cw_vbn vbn 0 10f
cw_vbnc vbnc 0 10f
cw_vtop vtop 0 15f
cw_ramp ramp 0 50f

.option method=gear

.control
set num_threads=1
tran 5n 16u 0 10n
let n = length(time)
let index = vector(n)
let ramp_end = 1u

let unit_current = i(vunit)
let sink_current = i(vsink)
let bias_current = i(vbias_supply)
let level = v(vtop)

* last sample outside 1% of the final value
let final = unit_current[n-1]
let last = vecmax((abs(unit_current - final) gt 0.01*abs(final))*index)
let settle_unit_us = (time[last+1] - ramp_end)*1e6

let final = sink_current[n-1]
let last = vecmax((abs(sink_current - final) gt 0.01*abs(final))*index)
let settle_sink_us = (time[last+1] - ramp_end)*1e6

let final = bias_current[n-1]
let last = vecmax((abs(bias_current - final) gt 0.01*abs(final))*index)
let settle_bias_us = (time[last+1] - ramp_end)*1e6

let final = level[n-1]
let last = vecmax((abs(level - final) gt 0.01*abs(final))*index)
let settle_vtop_us = (time[last+1] - ramp_end)*1e6

let settle_us = max(max(max(settle_unit_us, settle_sink_us), max(settle_bias_us, settle_vtop_us)), 0)
print settle_us settle_unit_us settle_sink_us settle_bias_us settle_vtop_us
let vtop_v = level[n-1]
let unit_ua = unit_current[n-1]*1e6
let sink_ua = sink_current[n-1]*1e6
let bias_ua = bias_current[n-1]*1e6
print vtop_v unit_ua sink_ua bias_ua
let vbn_v = v(vbn)[n-1]
let vbnc_v = v(vbnc)[n-1]
let vbp_v = v(vbp)[n-1]
let vbpc_v = v(vbpc)[n-1]
print vbn_v vbnc_v vbp_v vbpc_v
.endc
.end
