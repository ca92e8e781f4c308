picramp headroom: reset and full-scale crossings at 50 mV/us, first-stage margins and delay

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
* Auto-zero ends at 1 us with the ramp 32 mV under vtop (1.1 V). The reset ramp starts at 2 us and the
* full-scale one at 5 us, after vpix has stepped down by 0.5 V.
Vpix pix_source 0 pwl(0 1.0 3.5u 1.0 3.6u 0.5)
Rpix pix_source vpix 5k
Cpix vpix vssa 2p
Vcal cal_source 0 0.5
Rcal cal_source vcal 1k
Vramp ramp_source 0 pwl(0 1.068 1.5u 1.068 1.7u 1.1 2u 1.1 3.5u 1.025 3.7u 1.1 5u 1.1 17u 0.5)
Rramp ramp_source ramp 1k
Chold ramp vssa 10p
Vaz az_source 0 pwl(0 {vccd} 1u {vccd} 1.0002u 0)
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

.control
save v(xcomparator.gate_a) v(xcomparator.gate_b) v(xcomparator.xpreamp.pair_a) v(xcomparator.xpreamp.pair_b) v(xcomparator.xpreamp.tail) v(comp) v(vpix) v(ramp) v(vdda) v(vccd)
tran 2n 17u 0 2n
let difference = v(xcomparator.gate_b) - v(xcomparator.gate_a)
let half = v(vccd) / 2
let tail_vsd = v(vdda) - v(xcomparator.xpreamp.tail)
let pair_vsd_a = v(xcomparator.xpreamp.tail) - v(xcomparator.xpreamp.pair_a)
let pair_vsd_b = v(xcomparator.xpreamp.tail) - v(xcomparator.xpreamp.pair_b)

* Auto-zero point, after the switches have opened
meas tran tail_vsd_az_v find tail_vsd at = 0.9u
meas tran stored find difference at = 1.4u
let crossing = difference - stored

* Reset crossing
meas tran ideal_reset when crossing = 0 fall = 1 td = 2u
meas tran flip_reset when v(comp) = half rise = 1 td = 2u
let delay_reset_ns = (flip_reset - ideal_reset) * 1e9

* Full-scale crossing
* The droop of gate_a is read from the end of the vpix step to 2 us before the crossing. Besides leakage it
* holds the tail's fall, coupled through the pair's Cgs, as side B starts to conduct.
meas tran ideal_full when crossing = 0 fall = 1 td = 5u
meas tran flip_full when v(comp) = half rise = 1 td = 5u
let delay_ns = (flip_full - ideal_full) * 1e9
meas tran vsd_a find pair_vsd_a at = ideal_full
meas tran vsd_b find pair_vsd_b at = ideal_full
let pair_vsd_fs_v = min(vsd_a, vsd_b)
meas tran gate_drop find v(xcomparator.gate_a) at = 4.9u
let before_full = ideal_full - 0.2u
let hold_end = ideal_full - 2u
meas tran gate_late find v(xcomparator.gate_a) at = hold_end
let gate_droop_mv = (gate_drop - gate_late) * 1e3

* Attenuations over the 0.5 V swings
meas tran gate_a_high find v(xcomparator.gate_a) at = 3.4u
meas tran vpix_high find v(vpix) at = 3.4u
meas tran vpix_low find v(vpix) at = 4.9u
meas tran gate_b_start find v(xcomparator.gate_b) at = 5u
meas tran ramp_start find v(ramp) at = 5u
meas tran gate_b_late find v(xcomparator.gate_b) at = before_full
meas tran ramp_late find v(ramp) at = before_full
let attenuation_in = (gate_a_high - gate_drop) / (vpix_high - vpix_low)
let attenuation_ramp = (gate_b_start - gate_b_late) / (ramp_start - ramp_late)
let attenuation_ratio_error_pct = 100 * (attenuation_in / attenuation_ramp - 1)

echo "delay_reset_ns = $&delay_reset_ns"
echo "delay_ns = $&delay_ns"
echo "pair_vsd_fs_v = $&pair_vsd_fs_v"
echo "gate_droop_mv = $&gate_droop_mv"
echo "attenuation_in = $&attenuation_in"
echo "attenuation_ramp = $&attenuation_ramp"
echo "attenuation_ratio_error_pct = $&attenuation_ratio_error_pct"
.endc
.end
