* Two picramp columns (pixel mode) on one sequencer in d_cosim, with their logic-level bridges
* The deck defines the d_cosim model, with its output delay set, for example
* .model picramp_pair_cosim d_cosim simulation="$ROOT/build/cosim/picramp_pair_cosim.so" delay=300p

.subckt picramp_pair_dig clk reset start comp_a comp_b az pre run track sel_pix sel_cal sel_gnd
+ codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 codea8 codea9
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9 done vccd vssd

* input pin loads
cclk clk vssd 2f        $ one flip-flop clock pin
creset reset vssd 2f    $ one flip-flop reset pin
cstart start vssd 2f    $ one flip-flop data pin
ccomp_a comp_a vssd 2f  $ one flip-flop data pin
ccomp_b comp_b vssd 2f  $ one flip-flop data pin

* logic core
ain [clk reset start comp_a comp_b] [dclk dreset dstart dcomp_a dcomp_b] picramp_logic_in
acore [dclk dreset dstart dcomp_a dcomp_b]
+ [daz dpre drun dtrack dsel_pix dsel_cal dsel_gnd
+  dcodea9 dcodea8 dcodea7 dcodea6 dcodea5 dcodea4 dcodea3 dcodea2 dcodea1 dcodea0
+  dcodeb9 dcodeb8 dcodeb7 dcodeb6 dcodeb5 dcodeb4 dcodeb3 dcodeb2 dcodeb1 dcodeb0 ddone]
+ picramp_pair_cosim
aout [daz dpre drun dtrack dsel_pix dsel_cal dsel_gnd
+     dcodea0 dcodea1 dcodea2 dcodea3 dcodea4 dcodea5 dcodea6 dcodea7 dcodea8 dcodea9
+     dcodeb0 dcodeb1 dcodeb2 dcodeb3 dcodeb4 dcodeb5 dcodeb6 dcodeb7 dcodeb8 dcodeb9 ddone]
+ [xaz xpre xrun xtrack xsel_pix xsel_cal xsel_gnd
+  xcodea0 xcodea1 xcodea2 xcodea3 xcodea4 xcodea5 xcodea6 xcodea7 xcodea8 xcodea9
+  xcodeb0 xcodeb1 xcodeb2 xcodeb3 xcodeb4 xcodeb5 xcodeb6 xcodeb7 xcodeb8 xcodeb9 xdone]
+ picramp_logic_out

* output drive
raz xaz az 1k                $ drive of a small standard-cell buffer
rpre xpre pre 1k             $ drive of a small standard-cell buffer
rrun xrun run 1k             $ drive of a small standard-cell buffer
rtrack xtrack track 1k       $ drive of a small standard-cell buffer
rsel_pix xsel_pix sel_pix 1k $ drive of a small standard-cell buffer
rsel_cal xsel_cal sel_cal 1k $ drive of a small standard-cell buffer
rsel_gnd xsel_gnd sel_gnd 1k $ drive of a small standard-cell buffer
rcodea0 xcodea0 codea0 1k    $ drive of a small standard-cell buffer
rcodea1 xcodea1 codea1 1k    $ drive of a small standard-cell buffer
rcodea2 xcodea2 codea2 1k    $ drive of a small standard-cell buffer
rcodea3 xcodea3 codea3 1k    $ drive of a small standard-cell buffer
rcodea4 xcodea4 codea4 1k    $ drive of a small standard-cell buffer
rcodea5 xcodea5 codea5 1k    $ drive of a small standard-cell buffer
rcodea6 xcodea6 codea6 1k    $ drive of a small standard-cell buffer
rcodea7 xcodea7 codea7 1k    $ drive of a small standard-cell buffer
rcodea8 xcodea8 codea8 1k    $ drive of a small standard-cell buffer
rcodea9 xcodea9 codea9 1k    $ drive of a small standard-cell buffer
rcodeb0 xcodeb0 codeb0 1k    $ drive of a small standard-cell buffer
rcodeb1 xcodeb1 codeb1 1k    $ drive of a small standard-cell buffer
rcodeb2 xcodeb2 codeb2 1k    $ drive of a small standard-cell buffer
rcodeb3 xcodeb3 codeb3 1k    $ drive of a small standard-cell buffer
rcodeb4 xcodeb4 codeb4 1k    $ drive of a small standard-cell buffer
rcodeb5 xcodeb5 codeb5 1k    $ drive of a small standard-cell buffer
rcodeb6 xcodeb6 codeb6 1k    $ drive of a small standard-cell buffer
rcodeb7 xcodeb7 codeb7 1k    $ drive of a small standard-cell buffer
rcodeb8 xcodeb8 codeb8 1k    $ drive of a small standard-cell buffer
rcodeb9 xcodeb9 codeb9 1k    $ drive of a small standard-cell buffer
rdone xdone done 1k          $ drive of a small standard-cell buffer

* Both thresholds sit at half of vccd, so the bridge has no undefined band.
.model picramp_logic_in adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p
.model picramp_logic_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=200p t_fall=200p

.ends picramp_pair_dig
