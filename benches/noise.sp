picramp noise: comparator and coupling kT/C referred to vpix, and the ramp's start-level and sink terms
.include $ROOT/benches/lib/picramp_unit_lines.spice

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
* The pixel's own 5 kohm is kept silent, since its noise belongs to the pixel and not to the converter.
Vpix pix_source 0 dc 1.0 ac 1
Rpix pix_source vpix 5k noisy=0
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

* Gate holds
* Silent 10 Gohm resistors give the open gates an operating point. Side A sits at its auto-zero level, and side B
* at the level found below that puts the second stage on its crossing. They reach the core's nets by the names
* that ngspice gives them inside the instance, which joins them.
Rhold_a xcomparator.gate_a xcomparator.drain_a 10g noisy=0
Rhold_b xcomparator.gate_b cross 10g noisy=0
Vcross cross 0 0.6

* Ramp at the end of a precharge, vtop held
* A second bias and ramp, with the precharge gate on and the follower gate held (track low).
* Its sink, steered into vtop while run is low, runs at the sink copy's word, since the unit lines are shared.
Iref_start 0 iref_start dc 5u ac 1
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
Rgate_start gate_start vssa 1g noisy=0
Cwire_start ramp_start vssa 50f
* A DC path for the held follower gate. Without it the operating point leaves the gate at its leakage level,
* about 1.7 V, and vtop 0.3 V high. At 10 Gohm on 0.3 pF it passes nothing above 100 Hz.
Rhold_start xbias_start.vgh xbias_start.vg 10g noisy=0

* Ramp sink while running, at this corner's calibrated word
* The ramp node is held at 1.0 V through a silent 10 ohm sense resistor, which carries the sink's noise current.
* The trim word is set below to the one that the calibration reaches at this corner.
Iref_sink 0 iref_sink dc 5u ac 1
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
Rgate_sink gate_sink vssa 1g noisy=0
Cwire_sink ramp_sink vssa 50f
Rsense ramp_sink sense 10 noisy=0
Vsense sense 0 dc 1.0 ac 0

* Capacitor replica and temperature, for kT/C at this corner
Vreplica_in replica_in 0 dc 0 ac 1
XCreplica_in replica_in vssa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ copy of Cin
Vreplica_ramp replica_ramp 0 dc 0 ac 1
XCreplica_ramp replica_ramp vssa sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72 $ copy of Cramp
Btemperature temperature 0 v = temper

.control
* Sink at this corner's calibrated word
* The calibration sets the sink to the ramp node's capacitance times 50 mV/us; the capacitance moves with the
* corner's MIM capacitance by about 12%. An .ac run with only vsense driving gives the node's capacitance, and the
* MSB-down search on op runs gives the word, as in the trimstep bench.
alter @vpix[acmag] = 0
alter @iref_start[acmag] = 0
alter @iref_sink[acmag] = 0
alter @vreplica_in[acmag] = 0
alter @vreplica_ramp[acmag] = 0
alter @vsense[acmag] = 1
ac lin 1 100k 100k
let ramp_cap = abs(imag(i(vsense))) / (2 * pi * 100e3)
set ramp_cap = "$&ramp_cap"
alter @vsense[acmag] = 0
alter @vpix[acmag] = 1
alter @iref_start[acmag] = 1
alter @iref_sink[acmag] = 1
alter @vreplica_in[acmag] = 1
alter @vreplica_ramp[acmag] = 1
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
op
let sink_na = -i(vsense) * 1e9
let ramp_cap_pf = $ramp_cap * 1e12
echo "sink_word = $sink_word"
echo "sink_na = $&sink_na"
echo "ramp_cap_pf = $&ramp_cap_pf"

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
let stage_level = v(xcomparator.xstage2.stage)
let miss = abs(stage_level - v(vccd) / 2)
set miss = "$&miss"
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
echo "cross_gate_b_v = $middle"
echo "cross_stage_v = $&stage_level"

* Attenuations and node capacitances
ac dec 10 10k 1meg
let gain = abs(v(xcomparator.xstage2.stage) / v(vpix))
let input_attenuation = abs(v(xcomparator.gate_a) / v(vpix))
let c_in = abs(i(vreplica_in)) / (2 * pi * frequency)
let c_ramp = abs(i(vreplica_ramp)) / (2 * pi * frequency)
meas ac gain_10k find gain at = 10k
meas ac attenuation_in find input_attenuation at = 100k
meas ac c_in_value find c_in at = 100k
meas ac c_ramp_value find c_ramp at = 100k
set gain_10k = "$&gain_10k"
set attenuation_in = "$&attenuation_in"
set c_in_value = "$&c_in_value"
set c_ramp_value = "$&c_ramp_value"
alter @vpix[acmag] = 0
alter @vramp[acmag] = 1
ac dec 10 10k 1meg
let ramp_attenuation = abs(v(xcomparator.gate_b) / v(ramp))
meas ac attenuation_ramp find ramp_attenuation at = 100k
set attenuation_ramp = "$&attenuation_ramp"

* Comparator noise over its band
* An estimate from .noise at the crossing. Noise below 10 kHz is taken as cancelled by auto-zero and the CDS
* subtraction, which lie about 10 us apart.
noise v(xcomparator.xstage2.stage) vpix dec 50 10k 1g
let comparator = onoise_total / $gain_10k
let c_gate_a = $c_in_value / $attenuation_in
let c_gate_b = $c_ramp_value / $attenuation_ramp
let ktc = sqrt(1.380649e-23 * $kelvin * (1 / c_gate_a + 1 / c_gate_b)) / $attenuation_in
let cds = sqrt(ktc^2 + 2 * comparator^2)
let comparator_uv = comparator * 1e6
let ktc_uv = ktc * 1e6
let cds_uv = cds * 1e6
let c_gate_a_ff = c_gate_a * 1e15
let c_gate_b_ff = c_gate_b * 1e15
* A bisection that found no crossing leaves the figures unprinted, so the row fails.
if $miss < 0.05
  echo "comparator_uv = $&comparator_uv"
  echo "ktc_uv = $&ktc_uv"
  echo "cds_uv = $&cds_uv"
else
  echo "no crossing found, second stage $miss V off its midpoint"
end

set cds_value = "$&cds_uv"
echo "c_gate_a_ff = $&c_gate_a_ff"
echo "c_gate_b_ff = $&c_gate_b_ff"
echo "attenuation_in = $attenuation_in"
echo "attenuation_ramp = $attenuation_ramp"
echo "stage_gain = $gain_10k"

* Ramp start level
* Precharges 1 and 2 end 2.28 us apart, so their difference weights the ramp's noise by 4 sin^2(pi f T).
* Each noise run leaves its spectrum in the plot before the current one.
noise v(ramp_start) iref_start dec 20 10 1g
setplot previous
let weight = 4 * sin(pi * frequency * 2.28e-6)^2
let start_density = onoise_spectrum^2 * weight
let start_variance = integ(start_density)
let start_points = length(frequency)
let ramp_start_uv = sqrt(start_variance[start_points - 1]) * 1e6
set ramp_start_value = "$&ramp_start_uv"

* Ramp sink over both conversions
* The ramp's error at a crossing is the sink's noise current integrated from the ramp's start, over the ramp
* node's capacitance.
* The reset conversion flips 0.76 us after its ramp starts, and the signal conversion starts 2.28 us after the
* reset one and runs longer by the swing over the 50 mV/us slope. The integral starts at 10 Hz, so slower
* flicker noise, which moves the slope of many frames together, counts as gain drift and not here.
noise v(ramp_sink, sense) iref_sink dec 20 10 1g
setplot previous
let current_density = (onoise_spectrum / 10)^2
let omega = 2 * pi * frequency
let reset_end = 0.76e-6
let signal_start = 2.28e-6
foreach swing 0.05 0.5
  let signal_end = signal_start + reset_end + $swing / 50e3
  let real_part = cos(omega * signal_end) - cos(omega * signal_start) - cos(omega * reset_end) + 1
  let imaginary_part = sin(omega * signal_end) - sin(omega * signal_start) - sin(omega * reset_end)
  let window = (real_part^2 + imaginary_part^2) / (omega * $ramp_cap)^2
  let sink_variance = integ(current_density * window)
  let sink_points = length(frequency)
  let sink_uv = sqrt(sink_variance[sink_points - 1]) * 1e6
  if $swing < 0.1
    let ramp_sink_uv = sink_uv
  else
    let ramp_sink_fs_uv = sink_uv
  end
end

* Reference noise
* The white density on iref that, through the bias and the sink, adds as much as the sink's own noise at full
* scale. Every bench drives iref from a quiet source, so this is what the reference may carry.
let current_gain_sq = (onoise_spectrum / 10)^2 / inoise_spectrum^2
let gain_window = integ(current_gain_sq * window)
let iref_equal_pa = sqrt(sink_variance[sink_points - 1] / gain_window[sink_points - 1]) * 1e12
let iref_gain = sqrt(current_gain_sq[0])

let total_uv = sqrt($cds_value^2 + $ramp_start_value^2 + ramp_sink_uv^2)
let total_fs_uv = sqrt($cds_value^2 + $ramp_start_value^2 + ramp_sink_fs_uv^2)
if $miss < 0.05
  echo "ramp_start_uv = $ramp_start_value"
  echo "ramp_sink_uv = $&ramp_sink_uv"
  echo "ramp_sink_fs_uv = $&ramp_sink_fs_uv"
  echo "total_uv = $&total_uv"
  echo "total_fs_uv = $&total_fs_uv"
  echo "iref_noise_equal_pa = $&iref_equal_pa"
  echo "iref_to_sink_gain = $&iref_gain"
end
.endc
.end
