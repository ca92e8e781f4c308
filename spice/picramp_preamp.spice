* picramp first stage: PMOS pair, NMOS mirror behind a level shift, tail from vbp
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
XPa0 pair_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ size from the search's record (comparator043)
XPb0 pair_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ same finger as side A
XPb1 pair_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ same finger as side A
XPa1 pair_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=3.48 l=1.5 ad=1.0092 as=1.0092 pd=7.54 ps=7.54 $ size from the search's record (comparator043)

* Level shift
* Auto-zero leaves the gates at drain_a and drain_b, 0.2 V above the pair's drains, so the low-Vt pair stays
* saturated with its gates 0.44 V down at the full-scale crossing, hot and at 1.62 V included. The gates keep
* the mirror's level, so the tail's room at ss_cold is unchanged.
XPshift_a drain_a vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA through the shift
XPshift_b drain_b vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA through the shift
XRshift_a0 drain_a shift_a1 vssa sky130_fd_pr__res_high_po_0p35 l=50 $ four segments, 0.2 V at 1 uA at tt and 0.18 to 0.24 V over the corners
XRshift_a1 shift_a1 shift_a2 vssa sky130_fd_pr__res_high_po_0p35 l=50 $ segment
XRshift_a2 shift_a2 shift_a3 vssa sky130_fd_pr__res_high_po_0p35 l=50 $ segment
XRshift_a3 shift_a3 pair_a vssa sky130_fd_pr__res_high_po_0p35 l=50 $ segment
XRshift_b0 drain_b shift_b1 vssa sky130_fd_pr__res_high_po_0p35 l=50 $ copy of side A
XRshift_b1 shift_b1 shift_b2 vssa sky130_fd_pr__res_high_po_0p35 l=50 $ segment
XRshift_b2 shift_b2 shift_b3 vssa sky130_fd_pr__res_high_po_0p35 l=50 $ segment
XRshift_b3 shift_b3 pair_b vssa sky130_fd_pr__res_high_po_0p35 l=50 $ segment

* Output bypass
* Ties the output to side B's drains above a few MHz, so the shift resistor adds no pole to the auto-zero loop
* or to the path of a vdda ripple. Side A's mirror needs none.
XCshift_b drain_b pair_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, against about 25 fF on pair_b

* Mirror load
* Each side carries its pair's 2 uA and the shift's 1 uA.
XNa pair_a drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=14.78 l=1.22 ad=4.2862 as=4.2862 pd=30.14 ps=30.14 $ size from the search's record; wide, so the diode sits low and leaves the tail room at ss_cold
XNb pair_b drain_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=14.78 l=1.22 ad=4.2862 as=4.2862 pd=30.14 ps=30.14 $ copy of the diode
.ends picramp_preamp
