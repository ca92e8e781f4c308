* picramp second stage: common source with a slow output, then the logic inverter
.subckt picramp_stage2 drain_b vbp comp vdda vssa vccd vssd

* Load, three vbp units
XPload0 stage vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPload1 stage vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA
XPload2 stage vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbp unit, 1 uA

* Gain device
* It is 0.74 of a copy of the mirror scaled to 3 uA, so it runs at 1.36 times the mirror's current density and
* the stage trips a little off the first stage's balance. Auto-zero stores that offset.
XNgain stage drain_b vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10.08 l=1.51 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ size from the search's record (gain_ratio 0.737)

* Bandwidth limit
XCload stage vssa sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18 $ size from the search's record, about 38 fF; sets the noise band

* Logic inverter
XPout comp stage vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long to cut crowbar current on a slow input
XNout comp stage vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to cut crowbar current on a slow input
.ends picramp_stage2
