* picramp_conv (pixel mode) in d_cosim, with its logic-level bridges
* The deck defines the d_cosim model, with its output delay set, for example
* .model picramp_conv_cosim d_cosim simulation="$ROOT/build/cosim/picramp_conv_cosim.so" delay=300p

.subckt picramp_conv_dig clk reset start comp az pre run track sel_pix sel_cal sel_gnd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done vccd vssd

* input pin loads
cclk clk vssd 2f       $ one flip-flop clock pin
creset reset vssd 2f   $ one flip-flop reset pin
cstart start vssd 2f   $ one flip-flop data pin
ccomp comp vssd 2f     $ one flip-flop data pin

* logic core
ain [clk reset start comp] [dclk dreset dstart dcomp] picramp_logic_in
acore [dclk dreset dstart dcomp]
+ [daz dpre drun dtrack dsel_pix dsel_cal dsel_gnd
+  dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone]
+ picramp_conv_cosim
aout [daz dpre drun dtrack dsel_pix dsel_cal dsel_gnd
+     dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 ddone]
+ [xaz xpre xrun xtrack xsel_pix xsel_cal xsel_gnd
+  xcode0 xcode1 xcode2 xcode3 xcode4 xcode5 xcode6 xcode7 xcode8 xcode9 xdone]
+ picramp_logic_out

* output drive
raz xaz az 1k                $ drive of a small standard-cell buffer
rpre xpre pre 1k             $ drive of a small standard-cell buffer
rrun xrun run 1k             $ drive of a small standard-cell buffer
rtrack xtrack track 1k       $ drive of a small standard-cell buffer
rsel_pix xsel_pix sel_pix 1k $ drive of a small standard-cell buffer
rsel_cal xsel_cal sel_cal 1k $ drive of a small standard-cell buffer
rsel_gnd xsel_gnd sel_gnd 1k $ drive of a small standard-cell buffer
rcode0 xcode0 code0 1k       $ drive of a small standard-cell buffer
rcode1 xcode1 code1 1k       $ drive of a small standard-cell buffer
rcode2 xcode2 code2 1k       $ drive of a small standard-cell buffer
rcode3 xcode3 code3 1k       $ drive of a small standard-cell buffer
rcode4 xcode4 code4 1k       $ drive of a small standard-cell buffer
rcode5 xcode5 code5 1k       $ drive of a small standard-cell buffer
rcode6 xcode6 code6 1k       $ drive of a small standard-cell buffer
rcode7 xcode7 code7 1k       $ drive of a small standard-cell buffer
rcode8 xcode8 code8 1k       $ drive of a small standard-cell buffer
rcode9 xcode9 code9 1k       $ drive of a small standard-cell buffer
rdone xdone done 1k          $ drive of a small standard-cell buffer

* Both thresholds sit at half of vccd, so the bridge has no undefined band.
.model picramp_logic_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p
.model picramp_logic_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=200p t_fall=200p

.ends picramp_conv_dig
