* picramp search: comparator noise at its crossing point and analog power, typical corner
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
XPsync sync comp vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsync sync comp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate holds
* Silent 10 Gohm resistors give the open gates an operating point: side A at its auto-zero level, side B at
* the level found below that puts the second stage on its crossing.
Rhold_a gate_a drain_a 10g noisy=0
Rhold_b gate_b cross 10g noisy=0
Vcross cross 0 0.6

* Capacitor replicas and temperature, for kT/C
Vreplica_in replica_in 0 dc 0 ac 1
XCreplica_in replica_in vssa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Vreplica_ramp replica_ramp 0 dc 0 ac 1
XCreplica_ramp replica_ramp vssa sky130_fd_pr__cap_mim_m3_1 w=10.08 l=10.08
Btemperature temperature 0 v = temper

.control
set num_threads=1

* Crossing point by bisection on the side B gate
set low = 0.2
set high = 1.2
repeat 40
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vcross dc = $middle
  op
  if v(xstage2.stage) > v(vccd) / 2
    set high = $middle
  else
    set low = $middle
  end
end
op
let miss = abs(v(xstage2.stage) - v(vccd) / 2)
let supply_uw = 1e6 * v(vdda) * (-i(vdda) + 5u)
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
echo "stage_miss_v = $&miss"
echo "supply_uw = $&supply_uw"

* Attenuations and node capacitances
ac dec 10 10k 1meg
let gain = abs(v(xstage2.stage) / v(vpix))
let input_attenuation = abs(v(gate_a) / v(vpix))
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
let ramp_attenuation = abs(v(gate_b) / v(ramp))
meas ac attenuation_ramp find ramp_attenuation at = 100k
set attenuation_ramp = "$&attenuation_ramp"

* Comparator noise over its band, and kT/C of both coupling capacitors
* Noise below 10 kHz is taken as cancelled by auto-zero and the CDS subtraction, about 10 us apart.
noise v(xstage2.stage) vpix dec 50 10k 1g
let comparator = onoise_total / $gain_10k
let c_gate_a = $c_in_value / $attenuation_in
let c_gate_b = $c_ramp_value / $attenuation_ramp
let ktc = sqrt(1.380649e-23 * $kelvin * (1 / c_gate_a + 1 / c_gate_b)) / $attenuation_in
let cds_uv = 1e6 * sqrt(ktc^2 + 2 * comparator^2)
let comparator_uv = 1e6 * comparator
echo "comparator_uv = $&comparator_uv"
echo "cds_uv = $&cds_uv"
echo "deck_done = 1"
.endc
.end
