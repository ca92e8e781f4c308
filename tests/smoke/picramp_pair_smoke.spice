picramp_pair d_cosim smoke test: two columns on one sequencer convert 50 mV and 150 mV against a behavioural ramp
* Run from the project's root: ngspice -b tests/smoke/picramp_pair_smoke.spice

.param vccd=1.8
.param vtop=1.2
.param reset_level=1.0
.param swing_a=0.05
.param swing_b=0.15

.model picramp_pair_cosim d_cosim simulation="build/cosim/picramp_pair_cosim.so" delay=300p
.include benches/lib/picramp_pair_dig.spice

* supplies and logic inputs
vccd vccd 0 {vccd}
vssd vssd 0 0
vclk clk_source 0 pulse(0 {vccd} 0 200p 200p 4.8n 10n)
vreset reset_source 0 pwl(0 {vccd} 200n {vccd} 200.2n 0)
vstart start_source 0 pwl(0 0 502n 0 502.2n {vccd} 1.002u {vccd} 1.0022u 0)
rclk clk_source clk 1k       $ logic source impedance
rreset reset_source reset 1k $ logic source impedance
rstart start_source start 1k $ logic source impedance

* Both pixels move to their signal levels during precharge 2 (about 5.6 to 6.6 us).
vpix_a vpix_a 0 pwl(0 {reset_level} 6.0u {reset_level} 6.1u {reset_level - swing_a})
vpix_b vpix_b 0 pwl(0 {reset_level} 6.0u {reset_level} 6.1u {reset_level - swing_b})

xlogic clk reset start comp_a comp_b az pre run track sel_pix sel_cal sel_gnd
+ codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 codea8 codea9
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9 done vccd vssd picramp_pair_dig

* behavioural ramp shared by both columns: 10 pF, 0.5 uA sink, precharge to vtop with 100 ns
cramp ramp 0 10p        $ ramp capacitor of the macro
rleak ramp 0 1T         $ DC path only, negligible against 0.5 uA
bramp ramp 0 i=0.5u*v(run)/{vccd} - (({vtop} - v(ramp))/10k)*v(pre)/{vccd}
cheld_ramp held_ramp 0 1p  $ holds the auto-zero level, 1 ns sampling
bheld_ramp held_ramp 0 i=((v(held_ramp) - v(ramp))/1k)*v(az)/{vccd}
rleak_ramp held_ramp 0 1T  $ DC path only, 1 s with 1 pF

* column A: auto-zero of its pixel and a comparator with 100 ns delay
cheld_pix_a held_pix_a 0 1p    $ holds the auto-zero level, 1 ns sampling
bheld_pix_a held_pix_a 0 i=((v(held_pix_a) - v(vpix_a))/1k)*v(az)/{vccd}
rleak_pix_a held_pix_a 0 1T  $ DC path only, 1 s with 1 pF
bdecide_a decision_a 0 v={vccd/2}*(1 - tanh(((v(ramp) - v(held_ramp)) - (v(vpix_a) - v(held_pix_a)))/1m))
rdelay_a decision_a comp_a 100k  $ 100 ns comparator delay with 1 pF
cdelay_a comp_a 0 1p             $ 100 ns comparator delay with 100 kohm

* column B: auto-zero of its pixel and a comparator with 100 ns delay
cheld_pix_b held_pix_b 0 1p    $ holds the auto-zero level, 1 ns sampling
bheld_pix_b held_pix_b 0 i=((v(held_pix_b) - v(vpix_b))/1k)*v(az)/{vccd}
rleak_pix_b held_pix_b 0 1T  $ DC path only, 1 s with 1 pF
bdecide_b decision_b 0 v={vccd/2}*(1 - tanh(((v(ramp) - v(held_ramp)) - (v(vpix_b) - v(held_pix_b)))/1m))
rdelay_b decision_b comp_b 100k  $ 100 ns comparator delay with 1 pF
cdelay_b comp_b 0 1p             $ 100 ns comparator delay with 100 kohm

.control
set num_threads=1
tran 1n 19.2u 0 1n
* A failed measure keeps the value set here, which the checks reject.
let bita0 = -1
let bita1 = -1
let bita2 = -1
let bita3 = -1
let bita4 = -1
let bita5 = -1
let bita6 = -1
let bita7 = -1
let bita8 = -1
let bita9 = -1
let bitb0 = -1
let bitb1 = -1
let bitb2 = -1
let bitb3 = -1
let bitb4 = -1
let bitb5 = -1
let bitb6 = -1
let bitb7 = -1
let bitb8 = -1
let bitb9 = -1
let done_level = -1
let done_early = -1
let pix_level = -1
meas tran bita0 find v(codea0) at=19.1u
meas tran bita1 find v(codea1) at=19.1u
meas tran bita2 find v(codea2) at=19.1u
meas tran bita3 find v(codea3) at=19.1u
meas tran bita4 find v(codea4) at=19.1u
meas tran bita5 find v(codea5) at=19.1u
meas tran bita6 find v(codea6) at=19.1u
meas tran bita7 find v(codea7) at=19.1u
meas tran bita8 find v(codea8) at=19.1u
meas tran bita9 find v(codea9) at=19.1u
meas tran bitb0 find v(codeb0) at=19.1u
meas tran bitb1 find v(codeb1) at=19.1u
meas tran bitb2 find v(codeb2) at=19.1u
meas tran bitb3 find v(codeb3) at=19.1u
meas tran bitb4 find v(codeb4) at=19.1u
meas tran bitb5 find v(codeb5) at=19.1u
meas tran bitb6 find v(codeb6) at=19.1u
meas tran bitb7 find v(codeb7) at=19.1u
meas tran bitb8 find v(codeb8) at=19.1u
meas tran bitb9 find v(codeb9) at=19.1u
meas tran done_level find v(done) at=19.1u
meas tran done_early find v(done) at=18.4u
meas tran pix_level find v(sel_pix) at=10u
let missing = (bita0 lt 0) + (bita1 lt 0) + (bita2 lt 0) + (bita3 lt 0) + (bita4 lt 0) +
+ (bita5 lt 0) + (bita6 lt 0) + (bita7 lt 0) + (bita8 lt 0) + (bita9 lt 0) +
+ (bitb0 lt 0) + (bitb1 lt 0) + (bitb2 lt 0) + (bitb3 lt 0) + (bitb4 lt 0) +
+ (bitb5 lt 0) + (bitb6 lt 0) + (bitb7 lt 0) + (bitb8 lt 0) + (bitb9 lt 0) +
+ (done_level lt 0) + (done_early lt 0) + (pix_level lt 0)
if missing gt 0
  echo "FAIL a measure did not run"
  quit 1
end
let half = 0.9
let code_a = (bita0 gt half) + 2*(bita1 gt half) + 4*(bita2 gt half) + 8*(bita3 gt half)
+ + 16*(bita4 gt half) + 32*(bita5 gt half) + 64*(bita6 gt half) + 128*(bita7 gt half)
+ + 256*(bita8 gt half) + 512*(bita9 gt half)
let code_b = (bitb0 gt half) + 2*(bitb1 gt half) + 4*(bitb2 gt half) + 8*(bitb3 gt half)
+ + 16*(bitb4 gt half) + 32*(bitb5 gt half) + 64*(bitb6 gt half) + 128*(bitb7 gt half)
+ + 256*(bitb8 gt half) + 512*(bitb9 gt half)
print code_a code_b done_level done_early pix_level
if abs(code_a - 100) gt 1
  echo "FAIL code_a"
  quit 1
end
if abs(code_b - 300) gt 1
  echo "FAIL code_b"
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
echo "PASS picramp_pair_smoke"
quit 0
.endc
.end
