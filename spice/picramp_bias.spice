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
xnsa nsd iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four whole iref units, 2 uA into the sink's own PMOS mirror
xnsb nsd iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four whole iref units, 2 uA into the sink's own PMOS mirror
xnsc nsd iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four whole iref units, 2 uA into the sink's own PMOS mirror
xnsd nsd iref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four whole iref units, 2 uA into the sink's own PMOS mirror
xnsk pf iref nsd vssa sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32 $ native cascode at the 0.5 uA design's density, holds the four copies within 0.1 V of the diode's Vds
* PMOS pair, two in series by sixteen in parallel, each string at 125 nA as in the 0.5 uA design
xpd0a pd0m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd0b pds pf pd0m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd1a pd1m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd1b pds pf pd1m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd2a pd2m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd2b pds pf pd2m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd3a pd3m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd3b pds pf pd3m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd4a pd4m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd4b pds pf pd4m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd5a pd5m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd5b pds pf pd5m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd6a pd6m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd6b pds pf pd6m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd7a pd7m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd7b pds pf pd7m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd8a pd8m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd8b pds pf pd8m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd9a pd9m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd9b pds pf pd9m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd10a pd10m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd10b pds pf pd10m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd11a pd11m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd11b pds pf pd11m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd12a pd12m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd12b pds pf pd12m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd13a pd13m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd13b pds pf pd13m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd14a pd14m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd14b pds pf pd14m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpd15a pd15m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, low Vt leaves pf room for the native cascode at ss_cold
xpd15b pds pf pd15m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit
xpo0a po0m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo0b pos pf po0m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo1a po1m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo1b pos pf po1m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo2a po2m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo2b pos pf po2m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo3a po3m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo3b pos pf po3m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo4a po4m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo4b pos pf po4m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo5a po5m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo5b pos pf po5m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo6a po6m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo6b pos pf po6m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo7a po7m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo7b pos pf po7m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo8a po8m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo8b pos pf po8m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo9a po9m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo9b pos pf po9m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo10a po10m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo10b pos pf po10m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo11a po11m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo11b pos pf po11m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo12a po12m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo12b pos pf po12m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo13a po13m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo13b pos pf po13m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo14a po14m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo14b pos pf po14m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo15a po15m pf vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpo15b pos pf po15m vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy unit
xpdk pf vbpc pds vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ the vbp diode's cascode at four times its width and current
xpok vbn vbpc pos vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ copy of xpdk, holds the copy at the diode's Vsd

* vbn reference diode, cascoded like the sink
xnrc vbn vbnc nr vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ the ramp's sink cascode at four times its width and current, so nr sits at the sink's level
xnr nr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=352 mult=352 $ 352 fingers of 5.7 nA, the fixed part's size and density; vbn then puts 1.56 nA on a w=1 l=20 unit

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
