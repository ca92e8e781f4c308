* picramp bias: cascoded mirrors from the 5 uA reference, and the held ramp start level vtop

.subckt picramp_bias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd

* reference input and NMOS mirror, 0.5 uA units
* Every iref copy is a whole single-finger unit: nf=5 tracked single fingers only to 5% over corners.
xn0a iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of ten 0.5 uA diodes, long for flicker noise and matching in the sink's chain
xn0b iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn0c iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn0d iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn0e iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn0f iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn0g iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn0h iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn0i iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn0j iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA reference diode
xn1a nn1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units make 1 uA into the vbp diode
xn1b nn1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit of the vbp branch
xn1c vbp iref nn1 vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native cascode on the pin level holds xn1 within about 0.1 V of the diode's Vds
xn2 vbpc iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.5 uA for the vbpc diode
xn3a vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of eight 0.5 uA sinks of the vtop follower
xn3b vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower sink unit
xn3c vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower sink unit
xn3d vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower sink unit
xn3e vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower sink unit
xn3f vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower sink unit
xn3g vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower sink unit
xn3h vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower sink unit

* PMOS cascode gate
xpc vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak W/L puts vbpc about 0.2 V below the cascodes' own Vsg

* vbp diode, wide-swing cascode
xp1 pp1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the 1 uA reference unit that every vbp device copies
xp1c vbp vbpc pp1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide cascode in weak inversion needs little headroom

* sink feed, 0.5 uA
* The sink's chain has its own mirror rather than a vbp copy, so its devices can be long without moving
* the comparator's vbp units. Their area keeps flicker noise under the sink's white noise.
* Every step of the chain is cascoded to its diode's drain level. Uncascoded, the copies' Vds moved by a few
* tenths of a volt over corners and left the sink 3% low at ss_cold, past the trim's reach.
xns nsd iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.5 uA into the sink's own PMOS mirror
xnsk pf iref nsd vssa sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ native cascode, wide for a small Vgs, holds xns within 0.1 V of the diode's Vds
* PMOS pair, two in series by four in parallel
xpda0 pd00 pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpda1 pds pf pd00 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpdb0 pd10 pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpdb1 pds pf pd10 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpdc0 pd20 pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpdc1 pds pf pd20 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpdd0 pd30 pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpdd1 pds pf pd30 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpoa0 po00 pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpoa1 pos pf po00 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpob0 po10 pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpob1 pos pf po10 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpoc0 po20 pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpoc1 pos pf po20 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpod0 po30 pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpod1 pos pf po30 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpdk pf vbpc pds vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same cascode as the vbp diode
xpok vbn vbpc pos vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xpdk, holds the copy at the diode's Vsd

* vbn reference diode, cascoded like the sink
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

* hold of the follower gate
* Charge injection is common to both precharges but moves the reset flip, so the PMOS switch has a
* half-size dummy that turns on as it turns off. The dummy's gate lags by one inverter.
xph vg trackb vgh vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short switch, on-resistance is no concern at 0.3 pF
xphd vgh trackd vgh vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the switch's channel charge
xch vgh vssa sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ about 0.3 pF keeps 6 pA of leakage within 50 uV over 2.28 us
xitrackp trackb track vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xitrackn trackb track vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xidummyp trackd trackb vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xidummyn trackd trackb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* vtop follower
xnf vdda vgh vtop vssa sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ native device keeps vg low enough for 1.62 V, 4 uA in weak inversion gives about 120 uS

.ends picramp_bias
