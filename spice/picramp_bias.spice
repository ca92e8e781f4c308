* picramp bias: cascoded mirrors from the 5 uA reference, and the held ramp start level vtop

.subckt picramp_bias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd

* reference input and NMOS mirror, 0.5 uA units
* Every iref copy is a whole single-finger unit: nf=5 tracked single fingers only to 5% over corners.
* Units in parallel are one instance with m and mult. The kit's mismatch divides by mult, so the spread is
* that of separate units, and unlike nf it leaves the width-dependent threshold terms alone.
xn0 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ ten 0.5 uA diodes, long for flicker noise and matching in the sink's chain
xn1 nn1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two units make 1 uA into the vbp diode
xn1c vbp iref nn1 vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native cascode on the pin level holds xn1 within about 0.1 V of the diode's Vds
xn2 vbpc iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.5 uA for the vbpc diode
xn3 vtop iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 $ eight 0.5 uA units sink the vtop follower's 4 uA

* PMOS cascode gate
xpc vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak W/L puts vbpc about 0.2 V below the cascodes' own Vsg

* vbp diode, wide-swing cascode
xp1 pp1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the 1 uA reference unit that every vbp device copies
xp1c vbp vbpc pp1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide cascode in weak inversion needs little headroom

* sink feed, 2 uA
* The sink's chain has its own mirror rather than a vbp copy, so its devices can be long without moving
* the comparator's vbp units. Their area keeps flicker noise under the sink's white noise.
* Every step of the chain is cascoded to its diode's drain level. Uncascoded, the copies' Vds moved by a few
* tenths of a volt over corners and left the sink 3% low at ss_cold, past the trim's reach.
* The chain runs at four times the sink's current. Each step's white noise reaches the sink scaled by the
* sink's share of the step's current, so at 0.5 uA the vbn diode and the 0.5 uA copy each added about as much
* as the sink's own fixed part (a breakdown of the noise bench's sink run at ff_hot, full scale: 20,400 and
* 17,300 uV^2 against the fixed part's 21,900, of 69,300 uV^2 in all).
* Four times the units also cut their share of the sink's mismatch variance by four.
xns nsd iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four whole iref units, 2 uA into the sink's own PMOS mirror
xnsk pf iref nsd vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ native cascode at the 0.5 uA design's density, holds the four copies within 0.1 V of the diode's Vds
* PMOS pair, two in series by sixteen in parallel, each string at 125 nA as in the 0.5 uA design
xpda pdm pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ diode, low Vt leaves pf room for the native cascode at ss_cold
xpdb pds pf pdm vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xpoa pom pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ copy
xpob pos pf pom vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
xpdk pf vbpc pds vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ the vbp diode's cascode at four times its width and current
xpok vbn vbpc pos vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ copy of xpdk, holds the copy at the diode's Vsd

* vbn reference diode, cascoded like the sink
xnrc vbn vbnc nr vssa sky130_fd_pr__nfet_01v8 w=20.24 l=0.66 ad=5.8696 as=5.8696 pd=42.8 ps=42.8 nf=4 $ the ramp's sink cascode at four times its width and current, so nr sits at the sink's level
xnr nr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=352 mult=352 $ 352 fingers of 5.7 nA, the fixed part's size and density; vbn then puts 1.25 nA on a w=0.77 l=20 unit at tt

* vbnc diode, 0.5 uA
xp3a pp3a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units in series give 0.5 uA
xp3b pp3 vbp pp3a vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper unit of the stack
xp3c vbnc vbpc pp3 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same cascode as the vbp diode
xnbc vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak W/L lifts vbnc about 0.2 V above the sink cascode's Vgs

* vtop reference, 2 uA into a poly resistor
* While tracking, vg settles with the string's resistance times the hold capacitor. At 2 uA the string is half
* as long, which keeps that near 0.34 us with the 0.6 pF hold.
xp4 vg vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ two units, left without a cascode because vg sits within 0.2 V of vdda at ss_cold
xnt vg vg vt0 vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ native replica of the follower at half its current and width
xr1 vt0 vt1 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ eight equal 70 kohm segments make 565 kohm, about 1.15 V at 2 uA
xr2 vt1 vt2 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr3 vt2 vt3 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr4 vt3 vt4 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr5 vt4 vt5 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr6 vt5 vt6 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr7 vt6 vt7 vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment
xr8 vt7 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ resistor segment

* hold of the follower gate
* Charge injection is common to both precharges but moves the reset flip, so the PMOS switch has a
* half-size dummy that turns on as it turns off. The dummy's gate lags by one inverter.
* The cascoded drain below follows vtop, so the follower loses its output conductance and vtop's impedance, with
* the sinks' noise on it, rises by about 6%. A 0.6 pF hold lets less of vtop back onto the gate through Cgs,
* which wins that back.
xph vg trackb vgh vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short switch, on-resistance is no concern at 0.6 pF
xphd vgh trackd vgh vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the switch's channel charge
xch vgh vssa sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 $ about 0.6 pF, where 6 pA of leakage moves the gate 25 uV over 2.28 us
xitrackp trackb track vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xitrackn trackb track vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xidummyp trackd trackb vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xidummyn trackd trackb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* vtop follower
* The follower's drain is cascoded from a sample of vdda, held with the follower's gate. Fed from vdda directly,
* the drain passed about 8% of a vdda ripple to vtop, through its own conductance and through its overlap onto
* the held gate.
xpv cascode_gate trackb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum switch, it only passes a DC level
xcv cascode_gate vssa sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 $ about 0.6 pF keeps the cascode's own overlap to a few percent of the ripple
xnfc vdda cascode_gate follower_drain vssa sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ the follower's size, leaves it about 0.18 V of Vds at ss_cold
xnf follower_drain vgh vtop vssa sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ native device keeps vg low enough for 1.62 V, 4 uA in weak inversion gives about 120 uS

.ends picramp_bias
