picramp supply: error of the CDS result from a ripple on vdda or vccd, through the comparator, the ramp's start level and the sink
.include $ROOT/benches/lib/picramp_unit_lines.spice

* Supplies
Vdda vdda 0 dc {vdd} ac 1
Vccd vccd 0 dc {vccd} ac 0
Vssa vssa 0 0
Vssd vssd 0 0

* Bias
Iref 0 iref 5u
Rref iref 0 10meg
Cref iref 0 1p
Rtrack vccd track 1k
Xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias

* Sources
Vpix pix_source 0 dc 1.0 ac 0
Rpix pix_source vpix 5k
Cpix vpix vssa 2p
Vcal cal_source 0 0.5
Rcal cal_source vcal 1k
Vramp ramp_source 0 dc 1.1 ac 0
Rramp ramp_source ramp 1k
Chold ramp vssa 10p
Raz az vssd 1k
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


* Gate holds, as in the noise bench
Rhold_a xcomparator.gate_a xcomparator.drain_a 10g
Rhold_b xcomparator.gate_b cross 10g
Vcross cross 0 0.6

* Ramp at the end of a precharge, vtop held
Iref_start 0 iref_start 5u
Rref_start iref_start 0 10meg
Rtrack_start track_start vssd 1k
Xbias_start iref_start track_start vbn_start vbnc_start vbp_start vbpc_start vtop_start vdda vssa vccd vssd
+ picramp_bias
Rpre_start vccd pre_start 1k
Rrun_start run_start vssd 1k
Xramp_start vbn_start vbnc_start vtop_start pre_start run_start ramp_start vdda vssa vccd vssd picramp_ramp
* One column on the ramp, as in the model's fall bench: Cramp into its gate node, and the ramp wire.
XCramp_start ramp_start gate_start sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72 $ copy of Cramp
Cgate_start gate_start vssa 30f
Rgate_start gate_start vssa 1g
Cwire_start ramp_start vssa 50f
* A DC path for the held follower gate. Without it the operating point leaves the gate at its leakage level,
* about 1.7 V, and vtop 0.3 V high. At 10 Gohm on 0.3 pF it passes nothing above 100 Hz.
Rhold_start xbias_start.vgh xbias_start.vg 10g

* Ramp sink while running, the ramp held at 1.0 V through a 10 ohm sense resistor, at the word that the
* calibration reaches at this corner (found below, as in the noise bench)
Iref_sink 0 iref_sink 5u
Rref_sink iref_sink 0 10meg
Rtrack_sink track_sink vssd 1k
Xbias_sink iref_sink track_sink vbn_sink vbnc_sink vbp_sink vbpc_sink vtop_sink vdda vssa vccd vssd
+ picramp_bias
Rpre_sink pre_sink vssd 1k
Rrun_sink vccd run_sink 1k
Xramp_sink vbn_sink vbnc_sink vtop_sink pre_sink run_sink ramp_sink vdda vssa vccd vssd picramp_ramp
* Unit lines of both ramp copies, which share them as global nets
Vword word 0 0
Xlines word vccd picramp_unit_lines
XCramp_sink ramp_sink gate_sink sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72 $ copy of Cramp
Cgate_sink gate_sink vssa 30f
Rgate_sink gate_sink vssa 1g
Cwire_sink ramp_sink vssa 50f
Rsense ramp_sink sense 10
Vsense sense 0 dc 1.0 ac 0

.control
* Sink at this corner's calibrated word, as in the noise bench: the ramp node's capacitance from an .ac run
* with only vsense driving, and the word from the MSB-down search on op runs against that capacitance times
* 50 mV/us.
alter @vdda[acmag] = 0
alter @vsense[acmag] = 1
ac lin 1 100k 100k
let ramp_cap = abs(imag(i(vsense))) / (2 * pi * 100e3)
set ramp_cap = "$&ramp_cap"
alter @vsense[acmag] = 0
alter @vdda[acmag] = 1
let sink_target = $ramp_cap * 50e3
set sink_target = "$&sink_target"
set sink_word = 0
foreach weight 64 32 16 8 4 2 1
  let trial = $sink_word + $weight
  set trial = "$&trial"
  alter vword dc = $trial
  op
  let sink_now = -i(vsense)
  if sink_now <= $sink_target
    set sink_word = $trial
  end
end
alter vword dc = $sink_word

* Crossing point by bisection on the side B gate
set low = 0.2
set high = 1.0
repeat 40
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vcross dc = $middle
  op
  if v(xcomparator.xstage2.stage) > v(vccd) / 2
    set high = $middle
  else
    set low = $middle
  end
end
op
let miss = abs(v(xcomparator.xstage2.stage) - v(vccd) / 2)
set miss = "$&miss"

* Comparator gain from vpix
alter @vdda[acmag] = 0
alter @vpix[acmag] = 1
ac dec 10 1k 10meg
let pixel_gain = v(xcomparator.xstage2.stage) / v(vpix)
set gain_plot = "$curplot"

* A ripple of 1 mV amplitude, on vdda and then on vccd
* The comparator's part is the ripple that it refers to vpix, taken at the reset flip and at the full-scale signal
* flip 12.28 us later. The start level's part is the held ramp start sampled at precharges 1 and 2, 2.28 us apart.
* The sink's part is its current ripple integrated over both conversions on the ramp node's capacitance, with
* the window of the noise bench. The three are added in magnitude, a bound on their sum whatever their phases.
alter @vpix[acmag] = 0
alter @vdda[acmag] = 1e-3
ac dec 10 1k 10meg
let omega = 2 * pi * frequency
let comparator = mag(v(xcomparator.xstage2.stage) / {$gain_plot}.pixel_gain) * 2 * abs(sin(omega * 12.28e-6 / 2))
let start = mag(v(ramp_start)) * 2 * abs(sin(omega * 2.28e-6 / 2))
let current = mag((v(ramp_sink) - v(sense)) / 10)
let signal_end = 2.28e-6 + 0.76e-6 + 0.5 / 50e3
let real_part = cos(omega * signal_end) - cos(omega * 2.28e-6) - cos(omega * 0.76e-6) + 1
let imaginary_part = sin(omega * signal_end) - sin(omega * 2.28e-6) - sin(omega * 0.76e-6)
let sink = current * sqrt(real_part^2 + imaginary_part^2) / (omega * $ramp_cap)
let error_uv = (comparator + start + sink) * 1e6
meas ac vdda_at_10k find error_uv at = 10k
meas ac vdda_at_100k find error_uv at = 100k
meas ac vdda_at_1meg find error_uv at = 1meg
let vdda_error_uv_worst = vecmax(error_uv)
if $miss < 0.05
  echo "vdda_error_uv_10k = $&vdda_at_10k"
  echo "vdda_error_uv_100k = $&vdda_at_100k"
  echo "vdda_error_uv_1meg = $&vdda_at_1meg"
  echo "vdda_error_uv_worst = $&vdda_error_uv_worst"
end

alter @vdda[acmag] = 0
alter @vccd[acmag] = 1e-3
ac dec 10 1k 10meg
let omega = 2 * pi * frequency
let comparator = mag(v(xcomparator.xstage2.stage) / {$gain_plot}.pixel_gain) * 2 * abs(sin(omega * 12.28e-6 / 2))
let start = mag(v(ramp_start)) * 2 * abs(sin(omega * 2.28e-6 / 2))
let current = mag((v(ramp_sink) - v(sense)) / 10)
let signal_end = 2.28e-6 + 0.76e-6 + 0.5 / 50e3
let real_part = cos(omega * signal_end) - cos(omega * 2.28e-6) - cos(omega * 0.76e-6) + 1
let imaginary_part = sin(omega * signal_end) - sin(omega * 2.28e-6) - sin(omega * 0.76e-6)
let sink = current * sqrt(real_part^2 + imaginary_part^2) / (omega * $ramp_cap)
let error_uv = (comparator + start + sink) * 1e6
meas ac vccd_at_10k find error_uv at = 10k
meas ac vccd_at_100k find error_uv at = 100k
meas ac vccd_at_1meg find error_uv at = 1meg
let vccd_error_uv_worst = vecmax(error_uv)

if $miss < 0.05
  echo "vccd_error_uv_10k = $&vccd_at_10k"
  echo "vccd_error_uv_100k = $&vccd_at_100k"
  echo "vccd_error_uv_1meg = $&vccd_at_1meg"
  echo "vccd_error_uv_worst = $&vccd_error_uv_worst"
else
  echo "no crossing found, second stage $miss V off its midpoint"
end
.endc
.end
