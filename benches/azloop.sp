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
Vaz az_source 0 {vccd}
Raz az_source az 1k
Vsel_pix sel_pix_source 0 {vccd}
Rsel_pix sel_pix_source sel_pix 1k
Rsel_cal sel_cal vssd 1k
Rsel_gnd sel_gnd vssd 1k

* Comparator, side B gate opened
Xinput vpix vcal ramp sel_pix sel_cal sel_gnd az gate_a gate_b drain_a drain_b bottom vdda vssa vccd vssd picramp_input
Vinject gate_b_pair gate_b dc 0 ac 1
Iinject 0 gate_b dc 0 ac 0
Xpreamp gate_a gate_b_pair drain_a drain_b vbp vdda vssa picramp_preamp
Xstage2 drain_b vbp comp vdda vssa vccd vssd picramp_stage2
Xcore_wires gate_a gate_b drain_a drain_b bottom vssa picramp_core_wires
* pre, run and trim have no block here, so their estimates are tied off
Xcolumn_wires ramp vtop vbn vbnc vbp vbpc comp vssa vssa az track sel_pix sel_cal sel_gnd
+ vssa vssa vssa vssa vssa vssa vssa vssa picramp_column_wires

* Synchroniser input
XPsync sync comp vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flip-flop input stand-in
XNsync sync comp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flip-flop input stand-in

.control
op
let tail_vsd = v(vdda) - v(xpreamp.tail)
echo "tail_vsd_az_v = $&tail_vsd"

* Voltage and current injection, combined as Middlebrook's return ratio
ac dec 40 10k 10g
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10k 10g
let voltage_ratio = -ac1.v(gate_b) / ac1.v(gate_b_pair)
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
