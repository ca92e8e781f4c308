picramp selfcal: start-up calibration, then one 50 mV conversion
.include $ROOT/spice/picramp_column.spice
.include $ROOT/spice/picramp.spice
.include $ROOT/benches/lib/picramp_ctrl_dig.spice
.model picramp_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/picramp_ctrl_cosim.so" delay=300p

* supplies
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vssa vssa 0 0
Vssd vssd 0 0

* reference current with its source impedance
Iref 0 iref 5u
Rref iref 0 10meg
Cref iref 0 1p

* pixel: reset level 0.5 V, 50 mV signal transferred in precharge 2 of the conversion started at 145 us
Vpixel pixel 0 pwl(0 0.5 150.29u 0.5 150.39u 0.45)
Rpixel pixel vpix 5k
Cpixel vpix 0 2p
Vcal cal_drive 0 0.5
Rcal cal_drive vcal 5k
Ccal vcal 0 2p

* clock, reset released at 2 us, start at 145 us
Vclock clock_drive 0 pulse(0 {vccd} 5n 200p 200p 4.8n 10n)
Rclock clock_drive clk 1k
Vreset reset_drive 0 pwl(0 {vccd} 2u {vccd} 2.0002u 0)
Rreset reset_drive reset 1k
Vstart start_drive 0 pwl(0 0 145u 0 145.0002u {vccd} 145.2u {vccd} 145.2002u 0)
Rstart start_drive start 1k

Xmacro clk reset start vpix vcal iref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdda vssa vccd vssd picramp

* output loads: one standard cell input each
Cload_code0 code0 0 5f
Cload_code1 code1 0 5f
Cload_code2 code2 0 5f
Cload_code3 code3 0 5f
Cload_code4 code4 0 5f
Cload_code5 code5 0 5f
Cload_code6 code6 0 5f
Cload_code7 code7 0 5f
Cload_code8 code8 0 5f
Cload_code9 code9 0 5f
Cload_done done 0 5f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(done) v(vccd) v(reset) v(start) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6)
tran 2n 166u
meas tran supply find v(vccd) at=1u
meas tran cal_done when v(done)=0.9 rise=1 td=2.1u
meas tran conversion_done when v(done)=0.9 rise=1 td=145.3u
let threshold = supply / 2

* code and trim words from the pins
let code = 0
let weight = 1
let unknown = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran level find v(code$bit) at=165u
  let code = code + weight * (level gt threshold)
  let unknown = unknown + (level gt 0.2 * supply) * (level lt 0.8 * supply)
  let weight = weight * 2
end
let trim = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level find v(trim$bit) at=165u
  let trim = trim + weight * (level gt threshold)
  let unknown = unknown + (level gt 0.2 * supply) * (level lt 0.8 * supply)
  let weight = weight * 2
end
let cal_time_us = (cal_done - 2u) * 1e6
let trim_word = trim
let unknown_bits = unknown
print trim_word cal_time_us unknown_bits

* a pin between the rails leaves the code unprinted, so the row fails
if unknown eq 0
  let code_50mv = code
  print code_50mv
end
.endc
.end
