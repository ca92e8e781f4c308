* picramp search: comparator decision and first-stage headroom at one corner
${models}
.include comparator.spice
.include bias.spice

* Supplies
Vdda vdda 0 ${vdd}
Vccd vccd 0 ${vdd}
Vssa vssa 0 0
Vssd vssd 0 0

* Bias
Iref 0 iref 5u
Rref iref 0 10meg
Cref iref 0 1p
Rtrack vccd track 1k
Xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias

* Sources
* Auto-zero ends at 1 us with the ramp 32 mV under its 1.1 V start. The reset ramp starts at 2 us, the 50 mV
* one at 5 us and the full-scale one at 9 us, each after vpix has stepped down; all fall at 50 mV/us.
Vpix pix_source 0 pwl(0 1.0 3.5u 1.0 3.6u 0.95 7.5u 0.95 7.6u 0.5)
Rpix pix_source vpix 5k
Cpix vpix vssa 2p
Vcal cal_source 0 0.5
Rcal cal_source vcal 1k
Vramp ramp_source 0 pwl(0 1.068 1.5u 1.068 1.7u 1.1 2u 1.1 3.5u 1.025 3.7u 1.1 5u 1.1 7.5u 0.975 7.7u 1.1
+ 9u 1.1 21u 0.5)
Rramp ramp_source ramp 1k
Chold ramp vssa 10p
Vaz az_source 0 pwl(0 ${vdd} 1u ${vdd} 1.0002u 0)
Raz az_source az 1k
Vsel_pix sel_pix_source 0 ${vdd}
Rsel_pix sel_pix_source sel_pix 1k
Rsel_cal sel_cal vssd 1k
Rsel_gnd sel_gnd vssd 1k

* Comparator
Xinput vpix vcal ramp sel_pix sel_cal sel_gnd az gate_a gate_b drain_a drain_b bottom vdda vssa vccd vssd picramp_input
Xpreamp gate_a gate_b drain_a drain_b vbp vdda vssa picramp_preamp
Xstage2 drain_b vbp comp vdda vssa vccd vssd picramp_stage2
Xcore_wires gate_a gate_b drain_a drain_b bottom vssa picramp_core_wires
Cw_ramp ramp vssa 50f
Cw_vbp vbp vssa 20f
Cw_comp comp vssa 15f
Cw_az az vssa 20f
XPsync sync comp vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsync sync comp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(gate_a) v(gate_b) v(xpreamp.pair_a) v(xpreamp.pair_b) v(xpreamp.tail) v(comp) v(vdda) v(vccd)
tran 2n 20.5u 0 2n
let difference = v(gate_b) - v(gate_a)
let half = v(vccd) / 2
let tail_vsd = v(vdda) - v(xpreamp.tail)
let pair_vsd_a = v(xpreamp.tail) - v(xpreamp.pair_a)
let pair_vsd_b = v(xpreamp.tail) - v(xpreamp.pair_b)

* Auto-zero point, after the switches have opened
meas tran tail_vsd_az find tail_vsd at = 0.9u
meas tran stored find difference at = 1.4u
let crossing = difference - stored

* Reset crossing
meas tran lead_reset when crossing = ${overdrive} fall = 1 td = 2u
meas tran ideal_reset when crossing = 0 fall = 1 td = 2u
meas tran flip_reset when v(comp) = half rise = 1 td = 2u

* 50 mV crossing
meas tran lead_signal when crossing = ${overdrive} fall = 1 td = 5u
meas tran ideal_signal when crossing = 0 fall = 1 td = 5u
meas tran flip_signal when v(comp) = half rise = 1 td = 5u

* Full-scale crossing
meas tran lead_full when crossing = ${overdrive} fall = 1 td = 9u
meas tran ideal_full when crossing = 0 fall = 1 td = 9u
meas tran flip_full when v(comp) = half rise = 1 td = 9u
meas tran vsd_a find pair_vsd_a at = ideal_full
meas tran vsd_b find pair_vsd_b at = ideal_full

let delay_reset_ns = (flip_reset - ideal_reset) * 1e9
let lead_reset_ns = (ideal_reset - lead_reset) * 1e9
let delay_signal_ns = (flip_signal - ideal_signal) * 1e9
let lead_signal_ns = (ideal_signal - lead_signal) * 1e9
let delay_full_ns = (flip_full - ideal_full) * 1e9
let lead_full_ns = (ideal_full - lead_full) * 1e9
let pair_vsd_fs = min(vsd_a, vsd_b)
echo "tail_vsd_az_v = $&tail_vsd_az"
echo "pair_vsd_fs_v = $&pair_vsd_fs"
echo "delay_reset_ns = $&delay_reset_ns"
echo "lead_reset_ns = $&lead_reset_ns"
echo "delay_signal_ns = $&delay_signal_ns"
echo "lead_signal_ns = $&lead_signal_ns"
echo "delay_full_ns = $&delay_full_ns"
echo "lead_full_ns = $&lead_full_ns"
echo "deck_done = 1"
.endc
.end
