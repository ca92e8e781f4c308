* picramp column: comparator, bias and ramp
.subckt picramp_column iref vpix vcal pre run az track sel_pix sel_cal sel_gnd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 comp vdda vssa vccd vssd
Xbias iref track vbn vbnc vbp vbpc vtop vdda vssa vccd vssd picramp_bias
Xramp vbn vbnc vtop pre run trim0 trim1 trim2 trim3 trim4 trim5 trim6 ramp vdda vssa vccd vssd picramp_ramp
Xcomparator vpix vcal ramp sel_pix sel_cal sel_gnd az vbp comp vdda vssa vccd vssd picramp_comparator
Xwires ramp vtop vbn vbnc vbp vbpc comp pre run az track sel_pix sel_cal sel_gnd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vssa picramp_column_wires
.ends picramp_column
