* picramp macro: column, ramp and bias on transistors, control as picramp_ctrl_dig
.subckt picramp clk reset start vpix vcal iref
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdda vssa vccd vssd
Xcolumn iref vpix vcal pre run az track sel_pix sel_cal sel_gnd comp vdda vssa vccd vssd picramp_column
Xcontrol clk reset start comp az pre run track sel_pix sel_cal sel_gnd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vccd vssd picramp_ctrl_dig
.ends picramp
