picramp_conv d_cosim smoke test: one 50 mV pixel conversion against a behavioural ramp and comparator
* Run from the project's root: ngspice -b tests/smoke/picramp_conv_smoke.spice

.param vccd=1.8
.param vtop=1.2
.param reset_level=1.0
.param swing=0.05

.model picramp_conv_cosim d_cosim simulation="build/cosim/picramp_conv_cosim.so" delay=300p
.include benches/lib/picramp_conv_dig.spice

* supplies and logic inputs
vccd vccd 0 {vccd}
vssd vssd 0 0
vclk clk_source 0 pulse(0 {vccd} 0 200p 200p 4.8n 10n)
vreset reset_source 0 pwl(0 {vccd} 200n {vccd} 200.2n 0)
vstart start_source 0 pwl(0 0 502n 0 502.2n {vccd} 1.002u {vccd} 1.0022u 0)
rclk clk_source clk 1k       $ logic source impedance
rreset reset_source reset 1k $ logic source impedance
rstart start_source start 1k $ logic source impedance

* The pixel moves to its signal level during precharge 2 (about 5.6 to 6.6 us).
vpix vpix 0 pwl(0 {reset_level} 6.0u {reset_level} 6.1u {reset_level - swing})

xlogic clk reset start comp az pre run track sel_pix sel_cal sel_gnd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done vccd vssd picramp_conv_dig

* behavioural ramp: 10 pF, 0.5 uA sink, precharge to vtop with 100 ns
cramp ramp 0 10p        $ ramp capacitor of the macro
rleak ramp 0 1T         $ DC path only, negligible against 0.5 uA
bramp ramp 0 i=0.5u*v(run)/{vccd} - (({vtop} - v(ramp))/10k)*v(pre)/{vccd}

* behavioural auto-zero: both sides sampled while az is high
cheld_ramp held_ramp 0 1p  $ holds the auto-zero level, 1 ns sampling
cheld_pix held_pix 0 1p    $ holds the auto-zero level, 1 ns sampling
bheld_ramp held_ramp 0 i=((v(held_ramp) - v(ramp))/1k)*v(az)/{vccd}
bheld_pix held_pix 0 i=((v(held_pix) - v(vpix))/1k)*v(az)/{vccd}
rleak_ramp held_ramp 0 1T  $ DC path only, 1 s with 1 pF
rleak_pix held_pix 0 1T    $ DC path only, 1 s with 1 pF

* behavioural comparator: high once the ramp has fallen past the input, 100 ns delay
bdecide decision 0 v={vccd/2}*(1 - tanh(((v(ramp) - v(held_ramp)) - (v(vpix) - v(held_pix)))/1m))
rdelay decision comp 100k  $ 100 ns comparator delay with 1 pF
cdelay comp 0 1p           $ 100 ns comparator delay with 100 kohm

.control
set num_threads=1
tran 1n 19.2u 0 1n
* A failed measure keeps the value set here, which the checks reject.
let bit0 = -1
let bit1 = -1
let bit2 = -1
let bit3 = -1
let bit4 = -1
let bit5 = -1
let bit6 = -1
let bit7 = -1
let bit8 = -1
let bit9 = -1
let done_level = -1
let done_early = -1
let pix_level = -1
meas tran bit0 find v(code0) at=19.1u
meas tran bit1 find v(code1) at=19.1u
meas tran bit2 find v(code2) at=19.1u
meas tran bit3 find v(code3) at=19.1u
meas tran bit4 find v(code4) at=19.1u
meas tran bit5 find v(code5) at=19.1u
meas tran bit6 find v(code6) at=19.1u
meas tran bit7 find v(code7) at=19.1u
meas tran bit8 find v(code8) at=19.1u
meas tran bit9 find v(code9) at=19.1u
meas tran done_level find v(done) at=19.1u
meas tran done_early find v(done) at=18.4u
meas tran pix_level find v(sel_pix) at=10u
let missing = (bit0 lt 0) + (bit1 lt 0) + (bit2 lt 0) + (bit3 lt 0) + (bit4 lt 0) +
+ (bit5 lt 0) + (bit6 lt 0) + (bit7 lt 0) + (bit8 lt 0) + (bit9 lt 0) +
+ (done_level lt 0) + (done_early lt 0) + (pix_level lt 0)
if missing gt 0
  echo "FAIL a measure did not run"
  quit 1
end
let half = 0.9
let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
+ + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half) + 128*(bit7 gt half)
+ + 256*(bit8 gt half) + 512*(bit9 gt half)
print code done_level done_early pix_level
if abs(code - 100) gt 1
  echo "FAIL code"
  quit 1
end
if done_level lt half
  echo "FAIL done not raised"
  quit 1
end
if done_early gt half
  echo "FAIL done raised before the signal conversion ended"
  quit 1
end
if pix_level lt half
  echo "FAIL sel_pix low"
  quit 1
end
echo "PASS picramp_conv_smoke"
quit 0
.endc
.end
