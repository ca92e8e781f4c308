picramp hold: drift of the held comparator gates over a full-scale conversion time, ramp still

* Supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vssa vssa 0 0
Vssd vssd 0 0

* Bias
Iref 0 iref 5u
Rref iref 0 10meg
Cref iref 0 1p
Rtrack vccd track 1k
Xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias

* Sources
* Three 15 us windows, one for each held pixel level. Each auto-zeroes for 1 us with vpix at 1.0 V and the
* ramp 32 mV under vtop, as the model bench's sweep does. The ramp then goes back to 1.1 V and stays there,
* and 1.5 us into the window vpix steps down to 0.95, 0.75 or 0.5 V, which leaves gate A near the top, the
* middle and the bottom of its range. The gates are read from 2.5 to 14.5 us into the window, 12 us as in a
* full-scale signal conversion.
Vpix pix_source 0 pwl(0 1.0 1.5u 1.0 1.6u 0.95 14.6u 0.95 14.7u 1.0
+ 16.5u 1.0 16.6u 0.75 29.6u 0.75 29.7u 1.0
+ 31.5u 1.0 31.6u 0.5 45u 0.5)
Rpix pix_source vpix 5k
Cpix vpix vssa 2p
Vcal cal_source 0 0.5
Rcal cal_source vcal 1k
Vramp ramp_source 0 pwl(0 1.068 1.2u 1.068 1.4u 1.1 14.6u 1.1 14.8u 1.068
+ 16.2u 1.068 16.4u 1.1 29.6u 1.1 29.8u 1.068
+ 31.2u 1.068 31.4u 1.1 45u 1.1)
Rramp ramp_source ramp 1k
Chold ramp vssa 10p
Vaz az_source 0 pwl(0 {vccd} 1u {vccd} 1.0002u 0 15u 0 15.0002u {vccd} 16u {vccd} 16.0002u 0
+ 30u 0 30.0002u {vccd} 31u {vccd} 31.0002u 0)
Raz az_source az 1k
Vsel_pix sel_pix_source 0 {vccd}
Rsel_pix sel_pix_source sel_pix 1k
Rsel_cal sel_cal vssd 1k
Rsel_gnd sel_gnd vssd 1k

* Comparator
Xcomparator vpix vcal ramp sel_pix sel_cal sel_gnd az vbp comp vdda vssa vccd vssd picramp_comparator
* pre and run have no block here, so their estimates are tied off
Xcolumn_wires ramp vtop vbn vbnc vbp vbpc comp vssa vssa az track sel_pix sel_cal sel_gnd vssa picramp_column_wires
XPsync sync comp vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flip-flop input stand-in
XNsync sync comp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flip-flop input stand-in

* The drift over 12 us is tens of microvolts, so the tolerances are set well under it. reltol 1e-5 and 1e-7
* give the same rates within 0.01 V/s at ff_hot.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14 chgtol=1e-17

.control
set num_threads=1
save v(xcomparator.gate_a) v(xcomparator.gate_b) v(comp) v(vpix) v(ramp)
tran 2n 45u 0 20n
let difference = v(xcomparator.gate_a) - v(xcomparator.gate_b)

* Drift of each window, from 1 us after the vpix step for 12 us
let window = 0
foreach suffix 950mv 750mv 500mv
  let begin = window * 15e-6 + 2.5e-6
  let middle = begin + 6e-6
  let end = begin + 12e-6
  meas tran first find difference at = begin
  meas tran half find difference at = middle
  meas tran last find difference at = end
  meas tran gate_a_first find v(xcomparator.gate_a) at = begin
  meas tran gate_a_last find v(xcomparator.gate_a) at = end
  meas tran gate_b_first find v(xcomparator.gate_b) at = begin
  meas tran gate_b_last find v(xcomparator.gate_b) at = end
  meas tran level find v(vpix) at = end
  meas tran output find v(comp) at = end
  let rate = (last - first) / 12e-6
  let rate_early = (half - first) / 6e-6
  let rate_late = (last - half) / 6e-6
  let rate_a = (gate_a_last - gate_a_first) / 12e-6
  let rate_b = (gate_b_last - gate_b_first) / 12e-6
  let drift = (last - first) * 1e6
  echo "vpix_v_$suffix = $&level"
  echo "gate_a_v_$suffix = $&gate_a_first"
  echo "gate_b_v_$suffix = $&gate_b_first"
  echo "comp_v_$suffix = $&output"
  echo "drift_uv_$suffix = $&drift"
  echo "drift_v_per_s_$suffix = $&rate"
  echo "drift_early_v_per_s_$suffix = $&rate_early"
  echo "drift_late_v_per_s_$suffix = $&rate_late"
  echo "gate_a_v_per_s_$suffix = $&rate_a"
  echo "gate_b_v_per_s_$suffix = $&rate_b"
  let window = window + 1
end
.endc
.end
