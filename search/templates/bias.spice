* picramp bias of the first cut, frozen for the sizing search

.subckt picramp_bias iref vbn vbnc vbp vbpc vtop vdda vssa

* reference input and NMOS mirror
xn0a iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of five 1 uA diodes, single fingers like the outputs because nf=5 tracked xn1 only to 5% over corners
xn0b iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference diode
xn0c iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference diode
xn0d iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference diode
xn0e iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference diode
xn1 nn1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger, 1 uA into the vbp diode
xn1c vbp iref nn1 vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native cascode on the pin level holds xn1 within about 0.1 V of the diode's Vds
xn2a vbpc iref nn2 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two fingers in series make 0.5 uA for the vbpc diode
xn2b nn2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half of the 0.5 uA stack
xn3a vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of four 1 uA follower sinks
xn3b vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sink
xn3c vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sink
xn3d vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sink

* PMOS cascode gate
xpc vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak W/L puts vbpc about 0.2 V below the cascodes' own Vsg

* vbp diode, wide-swing cascode
xp1 pp1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the 1 uA reference unit that every vbp device copies
xp1c vbp vbpc pp1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide cascode in weak inversion needs little headroom

* vbn and its cascoded diode, 0.5 uA
xp2a pp2a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units in series give 0.5 uA
xp2b pp2 vbp pp2a vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper unit of the stack
xp2c vbn vbpc pp2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same cascode as the vbp diode
xnrc vbn vbnc nr vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the ramp's sink cascode at the same 0.5 uA
xnr nr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=4 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2 $ forty ramp units of 12.5 nA

* vbnc diode, 0.5 uA
xp3a pp3a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units in series give 0.5 uA
xp3b pp3 vbp pp3a vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper unit of the stack
xp3c vbnc vbpc pp3 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same cascode as the vbp diode
xnbc vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak W/L lifts vbnc about 0.2 V above the sink cascode's Vgs

* vtop reference, 1 uA into a poly resistor
xp4 vg vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, left without a cascode because vg sits within 0.2 V of vdda at ss_cold
xnt vg vg vt0 vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native replica of the follower at a quarter of its current and width
xr1 vt0 vt1 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ sixteen equal 70 kohm segments make 1.13 Mohm, about 1.15 V at 1 uA
xr2 vt1 vt2 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr3 vt2 vt3 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr4 vt3 vt4 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr5 vt4 vt5 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr6 vt5 vt6 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr7 vt6 vt7 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr8 vt7 vt8 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr9 vt8 vt9 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr10 vt9 vt10 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr11 vt10 vt11 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr12 vt11 vt12 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr13 vt12 vt13 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr14 vt13 vt14 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr15 vt14 vt15 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr16 vt15 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment

* vtop follower
xnf vdda vg vtop vssa sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ native device keeps vg low enough for 1.62 V, 4 uA in weak inversion gives about 120 uS

.ends picramp_bias
