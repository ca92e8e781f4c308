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

* fixed part, 33 units of 12.5 nA and one finger at l=8
* The part above 80% of nominal centres the calibrated words of ss_cold and ff_hot in the range, so that three
* sigma of the sink's mismatch stays inside it at both ends (trimstep bench, target_word).
xsf sum vbn vssa vssa sky130_fd_pr__nfet_01v8 w=33 l=4 nf=33 ad=9.57 as=9.57 pd=85.14 ps=85.14 $ 0.4125 uA, 82.5% of nominal
xsfl sum vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adds 8.2 nA, a finger of bit 4's kind, to set the words' centre

* trim bits, each lighter than binary
* Every bit stays below the sum of the lower bits plus bit 0 by at least three sigma of its mismatch at each
* corner, so no sample leaves a gap that the MSB-down search can't close; the word is then not monotonic.
* Weights at tt in LSB of 1.86 nA: 1, 1.82, 3.50, 6.83, 13.1, 25.6, 49.5, and 0.5 uA lands at word 54 (trimstep bench).
* The bits are short strings of long devices, not stacks of l=4 units: such a stack carries up to 20% more than
* 1/n of a unit, loses 10% against the fixed part at ss_cold, and one of more than ten units is still settling
* when a calibration step converts, 6 us after the bit switch closes.
xw6 sum t6 d6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long switch to keep off-state leakage below the LSB
xs6a d6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=6 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ 3 fingers at l=6, 29.9 nA of the bit's 93.0 nA; long devices track the fixed part over corners
xs6b d6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=6 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ second copy, 29.9 nA
xs6c d6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=6 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ third copy, 29.9 nA
xs6d d6 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger at l=20 adds 3.4 nA
xw5 sum t5 d5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs5a d5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=6 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 fingers at l=6, 19.9 nA of 48.0 nA
xs5b d5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=6 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ second copy, 19.9 nA
xs5c d5 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger at l=8 adds 8.2 nA
xw4 sum t4 d4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs4a d4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 2 fingers at l=8, 16.4 nA of 24.6 nA
xs4b d4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger at l=8 adds 8.2 nA
xw3 sum t3 d3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs3a1 d3 vbn m3a1 vssa sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ two 2-finger devices at l=8 in series, 9.0 nA of 12.8 nA
xs3a2 m3a1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ stacked device
xs3b1 d3 vbn m3b1 vssa sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three single fingers at l=6 in series add 3.8 nA
xs3b2 m3b1 vbn m3b2 vssa sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked device
xs3b3 m3b2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked device
xw2 sum t2 d2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs2a d2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger at l=16, 4.2 nA of 6.6 nA
xs2b1 d2 vbn m2b1 vssa sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two at l=16 in series add 2.3 nA
xs2b2 m2b1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked device
xw1 sum t1 d1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs1a d1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger at l=20, 3.4 nA
xw0 sum t0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit switch
xs0a1 d0 vbn m0a1 vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two single fingers at l=20 in series, 1.88 nA or 0.38% of the slope
xs0a2 m0a1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked device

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
