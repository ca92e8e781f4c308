* picramp estimated wire loads of the column, outside the drawn comparator core

* Column nets
* Block-to-block distances of the column floorplan at 0.15 fF/um on met1 and met2, plus pin loads. The ramp
* line runs from the ramp block to one column's Cramp. Control lines run about 120 um from the logic to the
* driver inverters. The unit lines carry their own estimates in the ramp.
.subckt picramp_column_wires ramp vtop vbn vbnc vbp vbpc comp pre run az track sel_pix sel_cal sel_gnd vssa
Cramp ramp vssa 50f
Cvtop vtop vssa 15f
Cvbn vbn vssa 10f
Cvbnc vbnc vssa 10f
Cvbp vbp vssa 20f
Cvbpc vbpc vssa 10f
Ccomp comp vssa 15f
Cpre pre vssa 20f
Crun run vssa 20f
Caz az vssa 20f
Ctrack track vssa 20f
Csel_pix sel_pix vssa 20f
Csel_cal sel_cal vssa 20f
Csel_gnd sel_gnd vssa 20f
.ends picramp_column_wires
