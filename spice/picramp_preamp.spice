* picramp first stage: PMOS pair, NMOS mirror, tail from vbp
.subckt picramp_preamp gate_a gate_b drain_a drain_b vbp vdda vssa

* Tail, six vbp units
XPtail0 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail1 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail2 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail3 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail4 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPtail5 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA

* Input pair, two fingers a side in ABBA order
* The well sits on vdda. Its body effect raises Vsg most at the ff_hot full-scale crossing, where the pair
* needs it, and least at ss_cold auto-zero, where the tail needs the room.
XPa0 drain_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 4 a side fits both headroom margins, L 1 for gain
XPb0 drain_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same finger as side A
XPb1 drain_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same finger as side A
XPa1 drain_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 4 a side fits both headroom margins, L 1 for gain

* Mirror load
XNa drain_a drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large area for flicker noise, W/L keeps the diode near 0.6 V at ss_cold
XNb drain_b drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode
.ends picramp_preamp
