* picramp comparator sized per search candidate

.subckt picramp_input vpix vcal ramp sel_pix sel_cal sel_gnd az gate_a gate_b drain_a drain_b bottom
+ vdda vssa vccd vssd

* Switch drivers
XPpix_n pix_n sel_pix vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, 200 ps edges
XNpix_n pix_n sel_pix vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XPpix_p pix_p pix_n vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XNpix_p pix_p pix_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XPcal_n cal_n sel_cal vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XNcal_n cal_n sel_cal vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XPcal_p cal_p cal_n vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XNcal_p cal_p cal_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XPgnd_n gnd_n sel_gnd vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XNgnd_n gnd_n sel_gnd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XPgnd_p gnd_p gnd_n vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XNgnd_p gnd_p gnd_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XPaz_n az_n az vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XNaz_n az_n az vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XPaz_p az_p az_n vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XNaz_p az_p az_n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* Input mux
* The pixel switch is an LVT transmission gate because a regular one leaves a gap of several hundred kohm
* between about 0.7 and 1.0 V at ss_cold.
XNpix bottom pix_p vpix vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 12 kohm over 0 to 1.2 V with the pfet
XPpix bottom pix_n vpix vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the top of the range, minimum lvt length
XNcal bottom cal_p vcal vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kohm at 0.5 V
XNgnd bottom gnd_p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm at ground

* Coupling capacitors
* Cramp is drawn 4.7% larger than Cin. While the ramp falls, the side A pair device conducts and its source
* follows gate_a, which hides part of its Cgs, so gate_b carries more parasitic than gate_a.
XCin gate_a bottom sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF nominal, kT/C budget
XCramp gate_b ramp sky130_fd_pr__cap_mim_m3_1 w=10.08 l=10.08 $ 4.7% over Cin, evens the two attenuations

* Auto-zero switches
* Regular Vt keeps leakage low (2 pA against 5 pA for LVT at ff_hot), because gate_a sits near ground for
* about 11 us at the full-scale crossing. The two switches are equal so their charge injection is common mode.
XNaz_a gate_a az_p drain_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, least charge, about 2 pA off at ff_hot
XNaz_b gate_b az_p drain_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the side A switch
.ends picramp_input

.subckt picramp_preamp gate_a gate_b drain_a drain_b vbp vdda vssa

* Tail
${tail}

* Input pair, two fingers a side in ABBA order
XPa0 pair_a gate_a tail vdda ${pair_device} ${pair}
XPb0 pair_b gate_b tail vdda ${pair_device} ${pair}
XPb1 pair_b gate_b tail vdda ${pair_device} ${pair}
XPa1 pair_a gate_a tail vdda ${pair_device} ${pair}

* Level shift and output bypass, as in the product
XPshift_a drain_a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPshift_b drain_b vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRshift_a drain_a pair_a vssa sky130_fd_pr__res_high_po_0p35 l=200
XRshift_b drain_b pair_b vssa sky130_fd_pr__res_high_po_0p35 l=200
XCshift_b drain_b pair_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Mirror load
XNa pair_a drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt ${mirror}
XNb pair_b drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt ${mirror}
.ends picramp_preamp

.subckt picramp_stage2 drain_b vbp comp vdda vssa vccd vssd

* Load, three vbp units
XPload0 stage vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPload1 stage vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPload2 stage vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gain device and bandwidth limit
XNgain stage drain_b vssa vssa sky130_fd_pr__nfet_01v8_lvt ${gain}
XCload stage vssa sky130_fd_pr__cap_mim_m3_1 w=${cload_side} l=${cload_side}

* Logic inverter
XPout comp stage vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNout comp stage vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends picramp_stage2

* Estimated wire loads of the core
.subckt picramp_core_wires gate_a gate_b drain_a drain_b bottom vssa
Cgate_a gate_a vssa 3f
Cgate_b gate_b vssa 3f
Cdrain_a drain_a vssa 4f
Cdrain_b drain_b vssa 4f
Cbottom bottom vssa 5f
.ends picramp_core_wires
