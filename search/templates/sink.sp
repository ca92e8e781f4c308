* picramp search: ramp sink trim currents and compliance over a fixed-seed mismatch set
${models}

* Supplies
Vdda vdda 0 ${vdd}
Vccd vccd 0 ${vdd}
Vssa vssa 0 0
Vforce pin 0 1.0

* Bias and vtop of the first cut, without their mismatch
${bias}
Iref 0 iref 5u
Rref iref 0 10meg
Xbias iref bias_vbn bias_vbnc vbp vbpc vtop vdda vssa picramp_bias

* Samples, every trim group on
${body}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let reference_level = v(vtop) - ${reference_drop}
alter vforce dc = $&reference_level
op
let vtop_level = v(vtop)
echo "vtop_mismatch_v = $&vtop_level"
wrdata ${reference_file} ${reference_vectors}

* Compliance of one sample without mismatch, as its own circuit
source ${headroom_deck}
op
let vtop_level = v(vtop)
echo "vtop_v = $&vtop_level"
dc vforce 1.2 0.04 -0.02
wrdata ${sweep_file} v(pin) i(vc0_pin)
echo "deck_done = 1"
.endc
.end
