* picramp comparator core: input, first stage, second stage
.subckt picramp_comparator vpix vcal ramp sel_pix sel_cal sel_gnd az vbp comp vdda vssa vccd vssd
Xinput vpix vcal ramp sel_pix sel_cal sel_gnd az gate_a gate_b drain_a drain_b bottom vdda vssa vccd vssd picramp_input
Xpreamp gate_a gate_b drain_a drain_b vbp vdda vssa picramp_preamp
Xstage2 drain_b vbp comp vdda vssa vccd vssd picramp_stage2
.ends picramp_comparator
