* picramp estimated wire loads of the column, outside the drawn comparator core

* Column nets
* Block-to-block distances of the column floorplan at 0.15 fF/um on met1 and met2, plus pin loads. The ramp
* line runs from the ramp block to one column's Cramp. Control lines run about 120 um from the logic to the
* driver inverters, trim lines about 150 um to the ramp's trim switches.
.subckt picramp_column_wires ramp vtop vbn vbnc vbp vbpc comp pre run az track sel_pix sel_cal sel_gnd
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vssa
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
Ctrim0 trim0 vssa 25f
Ctrim1 trim1 vssa 25f
Ctrim2 trim2 vssa 25f
Ctrim3 trim3 vssa 25f
Ctrim4 trim4 vssa 25f
Ctrim5 trim5 vssa 25f
Ctrim6 trim6 vssa 25f
.ends picramp_column_wires
