* picramp search: compliance of the unary sink at word 127, and its start-up with the whole vbn load
${models}

* Supplies ramp together in 1 us
Vdda vdda 0 pwl(0 0 1u ${vdd})
Vccd vccd 0 pwl(0 0 1u ${vdd})
Vssa vssa 0 0
Vssd vssd 0 0
Rtrack vccd track 1k
Vselect select 0 pwl(0 0 1u ${vdd})
Vforce force 0 0

${bias}

${body}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 16u 0 10n
let n = length(time)
let index = vector(n)
let sink = i(vc0_pin)
let final = sink[n-1]
let last = vecmax((abs(sink - final) gt 0.01 * abs(final)) * index)
let settle_us = (time[last + 1] - 1u) * 1e6
let drift_start = vecmax((time lt (time[n-1] - 2u)) * index)
let drift_pct = 100 * abs(sink[n-1] - sink[drift_start]) / abs(final)
echo "settle_us = $&settle_us"
echo "settle_drift_pct = $&drift_pct"

* Compliance, the pin swept down from the precharge level
alter vdda dc = ${vdd}
alter vccd dc = ${vdd}
alter vselect dc = ${vdd}
alter ec0_pin gain = 0
op
let vtop_level = v(c0_vtop)
echo "vtop_v = $&vtop_level"
dc vforce 1.2 0.04 -0.02
wrdata ${sweep_file} v(c0_ramp) i(vc0_pin)
echo "deck_done = 1"
.endc
.end
