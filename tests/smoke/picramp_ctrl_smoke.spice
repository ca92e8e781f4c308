picramp_ctrl d_cosim smoke test: calibration, the unit lines and one 50 mV conversion against a behavioural ramp 10% slow
* Run from the project's root: ngspice -b tests/smoke/picramp_ctrl_smoke.spice

.param vccd=1.8
.param vtop=1.2
.param vcal=0.5
.param slope_error=-0.1
.param reset_level=1.0
.param swing=0.05

.model picramp_ctrl_cosim d_cosim simulation="build/cosim/picramp_ctrl_cosim.so" delay=300p
.include benches/lib/picramp_ctrl_dig.spice

* supplies and logic inputs
vccd vccd 0 {vccd}
vssd vssd 0 0
vclk clk_source 0 pulse(0 {vccd} 0 200p 200p 4.8n 10n)
vreset reset_source 0 pwl(0 {vccd} 1u {vccd} 1.0002u 0)
vstart start_source 0 pwl(0 0 140.002u 0 140.0022u {vccd} 140.502u {vccd} 140.5022u 0)
rclk clk_source clk 1k       $ logic source impedance
rreset reset_source reset 1k $ logic source impedance
rstart start_source start 1k $ logic source impedance

* The pixel moves to its signal level during precharge 2 of the conversion started at 140 us.
vpix vpix 0 pwl(0 {reset_level} 145u {reset_level} 145.1u {reset_level - swing})
vcal vcal 0 {vcal}

xlogic clk reset start comp az pre run track sel_pix sel_cal sel_gnd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vccd vssd picramp_ctrl_dig

* unit line loads at both ends of each 32-bit port, one switch gate each
cunit_on1 unit_on1 0 1f
cunit_on32 unit_on32 0 1f
cunit_on33 unit_on33 0 1f
cunit_on64 unit_on64 0 1f
cunit_on65 unit_on65 0 1f
cunit_on96 unit_on96 0 1f
cunit_on97 unit_on97 0 1f
cunit_on127 unit_on127 0 1f

* behavioural input mux
binput input 0 v=(v(vpix)*v(sel_pix) + v(vcal)*v(sel_cal))/{vccd}

* behavioural ramp: 10 pF, trimmed sink, precharge to vtop with 100 ns
cramp ramp 0 10p        $ ramp capacitor of the macro
rleak ramp 0 1T         $ DC path only, negligible against 0.5 uA
bword word 0 v=(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)
+ + 64*v(trim6))/{vccd}
bramp ramp 0 i=0.5u*(1 + {slope_error})*(0.8 + 0.4*v(word)/128)*v(run)/{vccd}
+ - (({vtop} - v(ramp))/10k)*v(pre)/{vccd}

* behavioural auto-zero: both sides sampled while az is high
cheld_ramp held_ramp 0 1p    $ holds the auto-zero level, 1 ns sampling
cheld_input held_input 0 1p  $ holds the auto-zero level, 1 ns sampling
bheld_ramp held_ramp 0 i=((v(held_ramp) - v(ramp))/1k)*v(az)/{vccd}
bheld_input held_input 0 i=((v(held_input) - v(input))/1k)*v(az)/{vccd}
rleak_ramp held_ramp 0 1T    $ DC path only, 1 s with 1 pF
rleak_input held_input 0 1T  $ DC path only, 1 s with 1 pF

* behavioural comparator: high once the ramp has fallen past the input, 100 ns delay
bdecide decision 0 v={vccd/2}*(1 - tanh(((v(ramp) - v(held_ramp)) - (v(input) - v(held_input)))/1m))
rdelay decision comp 100k  $ 100 ns comparator delay with 1 pF
cdelay comp 0 1p           $ 100 ns comparator delay with 100 kohm

.control
set num_threads=1
tran 1n 158.5u 0 1n
* A failed measure keeps the value set here, which the checks reject.
let calibrated = -1
let word_level = -1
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
meas tran calibrated when v(done)=0.9 rise=1
meas tran word_level find v(word) at=139u
meas tran bit0 find v(code0) at=158.4u
meas tran bit1 find v(code1) at=158.4u
meas tran bit2 find v(code2) at=158.4u
meas tran bit3 find v(code3) at=158.4u
meas tran bit4 find v(code4) at=158.4u
meas tran bit5 find v(code5) at=158.4u
meas tran bit6 find v(code6) at=158.4u
meas tran bit7 find v(code7) at=158.4u
meas tran bit8 find v(code8) at=158.4u
meas tran bit9 find v(code9) at=158.4u
meas tran done_level find v(done) at=158.4u
let missing = (calibrated lt 0) + (word_level lt 0) + (bit0 lt 0) + (bit1 lt 0) +
+ (bit2 lt 0) + (bit3 lt 0) + (bit4 lt 0) + (bit5 lt 0) + (bit6 lt 0) + (bit7 lt 0) +
+ (bit8 lt 0) + (bit9 lt 0) + (done_level lt 0)
if missing gt 0
  echo "FAIL a measure did not run"
  quit 1
end
let half = 0.9
let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
+ + 16*(bit4 gt half) + 32*(bit5 gt half) + 64*(bit6 gt half) + 128*(bit7 gt half)
+ + 256*(bit8 gt half) + 512*(bit9 gt half)
let cal_time_us = (calibrated - 1u)*1e6
let trim_word = floor(word_level + 0.5)
print cal_time_us trim_word code done_level
if cal_time_us gt 150
  echo "FAIL calibration time"
  quit 1
end
if abs(trim_word - 100) gt 1
  echo "FAIL trim word"
  quit 1
end
if abs(code - 100) gt 1
  echo "FAIL code"
  quit 1
end
if done_level lt half
  echo "FAIL done not raised"
  quit 1
end

* Unit k must be on exactly for words of k or more, here and in reset.
let wrong_lines = 0
let reset_wrong = 0
let unit = 1
repeat 127
  let line_level = -1
  let reset_level = -1
  meas tran line_level find v(unit_on$&unit) at=139u
  meas tran reset_level find v(unit_on$&unit) at=0.9u
  if (line_level lt 0) | (reset_level lt 0)
    echo "FAIL a measure did not run"
    quit 1
  end
  let wrong_lines = wrong_lines + ((line_level gt half) ne (unit le trim_word))
  let reset_wrong = reset_wrong + ((reset_level gt half) ne (unit le 64))
  let unit = unit + 1
end
print wrong_lines reset_wrong
if wrong_lines gt 0
  echo "FAIL unit lines do not match the trim word"
  quit 1
end
if reset_wrong gt 0
  echo "FAIL unit lines in reset do not match word 64"
  quit 1
end
echo "PASS picramp_ctrl_smoke"
quit 0
.endc
.end
