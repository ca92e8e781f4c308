picramp power: one whole conversion on transistors
.include $ROOT/benches/lib/picramp_conv_dig.spice
.include $ROOT/benches/lib/picramp_unit_lines.spice
.model picramp_conv_cosim d_cosim simulation="$ROOT/build/cosim/picramp_conv_cosim.so" delay=300p

* supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vssa vssa 0 0
Vssd vssd 0 0

* reference current; its 5 uA at vdda is added to the vdda power below
Iref 0 iref 5u
Rref iref 0 10meg
Cref iref 0 1p

* pixel at 0.5 V reset, 50 mV signal
Vpixel pixel 0 pwl(0 0.5 8.29u 0.5 8.39u 0.45)
Rpixel pixel vpix 5k
Cpixel vpix 0 2p
Vcal cal_drive 0 0.5
Rcal cal_drive vcal 5k
Ccal vcal 0 2p

* clock, reset, start at 3 us
Vclock clock_drive 0 pulse(0 {vccd} 5n 200p 200p 4.8n 10n)
Rclock clock_drive clk 1k
Vreset reset_drive 0 pwl(0 {vccd} 1u {vccd} 1.0002u 0)
Rreset reset_drive reset 1k
Vstart start_drive 0 pwl(0 0 3u 0 3.0002u {vccd} 3.2u {vccd} 3.2002u 0)
Rstart start_drive start 1k

* trim word 64, 0.2% above the calibrated sink at tt (trimstep bench: 505 nA against 504 nA)
Vword word 0 64
Xlines word vccd picramp_unit_lines

* the column's blocks, as picramp_column joins them, each on its own vdda ammeter
Vsense_bias vdda vdda_bias 0
Vsense_ramp vdda vdda_ramp 0
Vsense_comparator vdda vdda_comparator 0
Xbias iref track vbn vbnc vbp vbpc vtop vdda_bias vssa vccd vssd picramp_bias
Xramp vbn vbnc vtop pre run ramp vdda_ramp vssa vccd vssd picramp_ramp
Xcomparator vpix vcal ramp sel_pix sel_cal sel_gnd az vbp comp vdda_comparator vssa vccd vssd picramp_comparator
Xwires ramp vtop vbn vbnc vbp vbpc comp pre run az track sel_pix sel_cal sel_gnd vssa picramp_column_wires
Xcontrol clk reset start comp az pre run track sel_pix sel_cal sel_gnd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done vccd vssd picramp_conv_dig

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(start) v(done) v(vdda) v(vccd) i(vdda) i(vccd) i(vsense_bias) i(vsense_ramp) i(vsense_comparator)
tran 2n 22u
meas tran conversion_start when v(start)=0.9 rise=1
meas tran conversion_end when v(done)=0.9 rise=1 td=3.5u
meas tran supply find v(vdda) at=2u
meas tran vdda_current avg i(vdda) from=$&conversion_start to=$&conversion_end
meas tran vccd_current avg i(vccd) from=$&conversion_start to=$&conversion_end
meas tran bias_current avg i(vsense_bias) from=$&conversion_start to=$&conversion_end
meas tran ramp_current avg i(vsense_ramp) from=$&conversion_start to=$&conversion_end
meas tran comparator_current avg i(vsense_comparator) from=$&conversion_start to=$&conversion_end
let analog_uw = (5u - vdda_current) * supply * 1e6
let switch_driver_uw = -vccd_current * supply * 1e6
let reference_uw = 5u * supply * 1e6
let bias_uw = bias_current * supply * 1e6
let ramp_uw = ramp_current * supply * 1e6
let comparator_uw = comparator_current * supply * 1e6
print analog_uw switch_driver_uw reference_uw bias_uw ramp_uw comparator_uw
.endc
.end
