* picramp ramp: 10 pF MIM, precharged to vtop, discharged by a trimmed cascoded sink

.subckt picramp_ramp vbn vbnc vtop pre run trim0 trim1 trim2 trim3 trim4 trim5 trim6 ramp vdda vssa vccd vssd

* ramp capacitor, 8 x 1.25 pF
xc1 ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 625 um2 effective, eight make 10 pF
xc2 ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ ramp capacitor unit
xc3 ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ ramp capacitor unit
xc4 ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ ramp capacitor unit
xc5 ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ ramp capacitor unit
xc6 ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ ramp capacitor unit
xc7 ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ ramp capacitor unit
xc8 ramp vssa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ ramp capacitor unit

* precharge transmission gate
xpp ramp preb vtop vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vt PMOS carries the gate, about 2 kohm at vtop 1.3 V and vccd 1.62 V
xpn ramp preon vtop vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps at low vtop, small to limit injection

* run steering, current goes to vtop while run is low
xrr ramp runon sw vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, carries 0.6 uA at most
xrd vtop runb sw vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the ramp side so the cascode drain stays put
xsc sw vbnc sum vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared cascode, same as the copy in the bias

* fixed part, 32 units of 12.5 nA
xsf sum vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56 $ 0.4 uA, 80% of nominal

* trim bits, binary from 8 units down to 1/8 unit
xw6 sum t6 d6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long switch to keep off-state leakage below the LSB
xs6 d6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ 8 units, 100 nA
xw5 sum t5 d5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs5 d5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ 4 units, 50 nA
xw4 sum t4 d4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs4 d4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 units, 25 nA
xw3 sum t3 d3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs3 d3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit, 12.5 nA
xw2 sum t2 d2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs2a d2 vbn m2a vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units in series, 6.25 nA
xs2b m2a vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xw1 sum t1 d1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs1a d1 vbn m1a vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units in series, 3.125 nA
xs1b m1a vbn m1b vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xs1c m1b vbn m1c vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xs1d m1c vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xw0 sum t0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs0a d0 vbn m0a vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units in series, 1.5625 nA
xs0b m0a vbn m0b vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xs0c m0b vbn m0c vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xs0d m0c vbn m0d vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xs0e m0d vbn m0e vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xs0f m0e vbn m0f vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xs0g m0f vbn m0g vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit
xs0h m0g vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked unit

* precharge gate drivers
xipren preb pre vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xiprep preb pre vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbpren preon preb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbprep preon preb vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges

* run steering drivers
xirunn runb run vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xirunp runb run vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbrunn runon runb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbrunp runon runb vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges

* trim bit drivers
xitrim0n t0b trim0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xitrim0p t0b trim0 vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbtrim0n t0 t0b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbtrim0p t0 t0b vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xitrim1n t1b trim1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xitrim1p t1b trim1 vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbtrim1n t1 t1b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbtrim1p t1 t1b vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xitrim2n t2b trim2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xitrim2p t2b trim2 vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbtrim2n t2 t2b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbtrim2p t2 t2b vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xitrim3n t3b trim3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xitrim3p t3b trim3 vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbtrim3n t3 t3b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbtrim3p t3 t3b vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xitrim4n t4b trim4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xitrim4p t4b trim4 vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbtrim4n t4 t4b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbtrim4p t4 t4b vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xitrim5n t5b trim5 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xitrim5p t5b trim5 vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbtrim5n t5 t5b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbtrim5p t5 t5b vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xitrim6n t6b trim6 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xitrim6p t6b trim6 vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges
xbtrim6n t6 t6b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xbtrim6p t6 t6b vccd vccd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width for equal edges

.ends picramp_ramp
