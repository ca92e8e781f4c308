picramp azloop: first stage in its auto-zero loop, loop gain broken at the side B gate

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
Vpix pix_source 0 1.0
Rpix pix_source vpix 5k
Cpix vpix vssa 2p
Vcal cal_source 0 0.5
Rcal cal_source vcal 1k
Vramp ramp_source 0 1.1
Rramp ramp_source ramp 1k
Chold ramp vssa 10p
Raz az vssd 1k
Vsel_pix sel_pix_source 0 {vccd}
Rsel_pix sel_pix_source sel_pix 1k
Rsel_cal sel_cal vssd 1k
Rsel_gnd sel_gnd vssd 1k

* Comparator, auto-zero switches outside
* The drawn core's own switches are held open, and copies of them close the loop from outside, so the loop can
* be broken between the side B switch and its gate. The copies reach the core's nets by the names that ngspice
* gives them inside the instance, which joins them.
Xcomparator vpix vcal ramp sel_pix sel_cal sel_gnd az vbp comp vdda vssa vccd vssd picramp_comparator
XNaz_a xcomparator.gate_a vccd xcomparator.drain_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the side A switch
XNaz_b switch_b vccd xcomparator.drain_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the side B switch
Vinject xcomparator.gate_b switch_b dc 0 ac 1
Iinject 0 switch_b dc 0 ac 0
* pre and run have no block here, so their estimates are tied off
Xcolumn_wires ramp vtop vbn vbnc vbp vbpc comp vssa vssa az track sel_pix sel_cal sel_gnd vssa picramp_column_wires

* Synchroniser input
XPsync sync comp vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flip-flop input stand-in
XNsync sync comp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flip-flop input stand-in

.control
op
let tail_vsd = v(vdda) - v(xcomparator.xpreamp.tail)
echo "tail_vsd_az_v = $&tail_vsd"

* Voltage and current injection, combined as Middlebrook's return ratio
ac dec 40 10k 10g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10k 10g
let voltage_ratio = -ac1.v(switch_b) / ac1.v(xcomparator.gate_b)
let current_ratio = (1 + i(vinject)) / (-i(vinject))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf when loop_db = 0
meas ac phase_at_ugf find loop_phase at = ugf
let phase_margin = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let dc_gain = loop_db[0]
echo "phase_margin_deg = $&phase_margin"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain"
.endc
.end
