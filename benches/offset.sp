picramp offset: trip point after auto-zero against a slow ramp, referred to vpix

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
* Auto-zero ends at 1 us. The ramp then steps 40 mV up and falls at 2 mV/us to 40 mV below, so a trip
* anywhere within 40 mV is found, and after the sweep vpix steps 20 mV up to measure the input attenuation.
Vpix pix_source 0 pwl(0 1.0 42u 1.0 42.1u 1.02)
Rpix pix_source vpix 5k
Cpix vpix vssa 2p
Vcal cal_source 0 0.5
Rcal cal_source vcal 1k
Vramp ramp_source 0 pwl(0 1.1 1.5u 1.1 1.6u 1.14 2u 1.14 42u 1.06)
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
save v(comp) v(ramp) v(vpix) v(vccd) v(xcomparator.gate_a) v(xcomparator.gate_b)
tran 5n 43u 0 5n
let half = v(vccd) / 2

* Ramp levels at auto-zero and at the flip
meas tran ramp_zero find v(ramp) at = 0.99u
meas tran flip when v(comp) = half rise = 1 td = 2u
meas tran ramp_flip find v(ramp) at = flip

* Attenuations, from the ramp step and the vpix step
meas tran gate_b_before find v(xcomparator.gate_b) at = 1.5u
meas tran gate_b_after find v(xcomparator.gate_b) at = 1.95u
meas tran ramp_before find v(ramp) at = 1.5u
meas tran ramp_after find v(ramp) at = 1.95u
meas tran gate_a_before find v(xcomparator.gate_a) at = 41.9u
meas tran gate_a_after find v(xcomparator.gate_a) at = 43u
meas tran vpix_before find v(vpix) at = 41.9u
meas tran vpix_after find v(vpix) at = 43u
let attenuation_ramp = (gate_b_after - gate_b_before) / (ramp_after - ramp_before)
let attenuation_in = (gate_a_after - gate_a_before) / (vpix_after - vpix_before)

let residual_mv = 1e3 * (ramp_flip - ramp_zero) * attenuation_ramp / attenuation_in
echo "residual_mv = $&residual_mv"
echo "attenuation_in = $&attenuation_in"
echo "attenuation_ramp = $&attenuation_ramp"
.endc
.end
