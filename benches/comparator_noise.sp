picramp comparator noise: the core alone at its crossing point, referred to vpix, with kT/C of both coupling capacitors

* Supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vssa vssa 0 0
Vssd vssd 0 0

* Bias fixture
* An ideal 1 uA into a copy of the vbp unit stands in for picramp_bias, so the row judges the core alone.
Ibias vbp vssa 1u
XPbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the vbp unit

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
XPsync sync comp vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flip-flop input stand-in
XNsync sync comp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flip-flop input stand-in

* Gate holds
* Silent 10 Gohm resistors give the open gates an operating point. Side A sits at its auto-zero level, and side B
* at the level found below that puts the second stage on its crossing.
Rhold_a xcomparator.gate_a xcomparator.drain_a 10g noisy=0
Rhold_b xcomparator.gate_b cross 10g noisy=0
Vcross cross 0 0.6

* Capacitor replica and temperature, for kT/C at this corner
Vreplica_in replica_in 0 dc 0 ac 1
XCreplica_in replica_in vssa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ copy of Cin
Vreplica_ramp replica_ramp 0 dc 0 ac 1
XCreplica_ramp replica_ramp vssa sky130_fd_pr__cap_mim_m3_1 w=9.72 l=9.72 $ copy of Cramp
Btemperature temperature 0 v = temper

.control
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
echo "c_gate_a_ff = $&c_gate_a_ff"
echo "c_gate_b_ff = $&c_gate_b_ff"
echo "attenuation_in = $attenuation_in"
echo "attenuation_ramp = $attenuation_ramp"
echo "stage_gain = $gain_10k"
.endc
.end
