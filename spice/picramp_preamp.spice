* picramp first stage: PMOS pair, NMOS mirror, tail from vbp
.subckt picramp_preamp gate_a gate_b drain_a drain_b vbp vdda vssa

* Tail, 8 vbp units
XPtail0 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail1 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail2 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail3 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail4 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail5 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail6 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail7 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA

* Input pair, two fingers a side in ABBA order
* The well sits on vdda. Its body effect raises Vsg most at the ff_hot full-scale crossing, where the pair
* needs it, and least at ss_cold auto-zero, where the tail needs the room.
XPa0 drain_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ W/L 4 a side fits both headroom margins, L 1 for gain
XPb0 drain_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ same finger as side A
XPb1 drain_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ same finger as side A
XPa1 drain_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ W/L 4 a side fits both headroom margins, L 1 for gain

* Mirror load
XNa drain_a drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=14.78 l=1.22 ad=4.2862 as=4.2862 pd=30.14 ps=30.14 $ large area for flicker noise, W/L keeps the diode near 0.6 V at ss_cold
XNb drain_b drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=14.78 l=1.22 ad=4.2862 as=4.2862 pd=30.14 ps=30.14 $ copy of the diode
.ends picramp_preamp
