* picramp first stage: PMOS pair, NMOS mirror, tail from vbp
.subckt picramp_preamp gate_a gate_b drain_a drain_b vbp vdda vssa

* Tail, eight vbp units
XPtail0 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA; eight units (4 uA a side) from the search's record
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
XPa0 drain_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ size from the search's record (comparator043); W/L 4.6 a side keeps enough Vsg for the hot full-scale crossing
XPb0 drain_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ same finger as side A
XPb1 drain_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ same finger as side A
XPa1 drain_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ size from the search's record (comparator043); W/L 4.6 a side keeps enough Vsg for the hot full-scale crossing

* Mirror load
XNa drain_a drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=14.78 l=1.22 ad=4.2862 as=4.2862 pd=30.14 ps=30.14 $ size from the search's record; wide, so the diode sits low and leaves the tail room at ss_cold
XNb drain_b drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=14.78 l=1.22 ad=4.2862 as=4.2862 pd=30.14 ps=30.14 $ copy of the diode
.ends picramp_preamp
