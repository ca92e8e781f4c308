* picramp column: comparator, bias and ramp
* The ramp's unit lines are global nets (spice/picramp_ramp.spice), driven by the control's decoder.
.subckt picramp_column iref vpix vcal pre run az track sel_pix sel_cal sel_gnd comp vdda vssa vccd vssd
Xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias
Xramp vbn vbnc vtop pre run ramp vdda vssa vccd vssd picramp_ramp
Xcomparator vpix vcal ramp sel_pix sel_cal sel_gnd az vbp comp vdda vssa vccd vssd picramp_comparator
Xwires ramp vtop vbn vbnc vbp vbpc comp pre run az track sel_pix sel_cal sel_gnd vssa picramp_column_wires
.ends picramp_column
