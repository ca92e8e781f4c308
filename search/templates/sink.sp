* picramp search: unit currents of the unary sink and the leakage of its off switches over a fixed-seed mismatch set
${models}

* Supplies
Vdda vdda 0 ${vdd}
Vccd vccd 0 ${vdd}
Vssa vssa 0 0
Vssd vssd 0 0
Rtrack vccd track 1k
Vselect select 0 ${vdd}

${bias}

* Samples, each with its own bias chain, ramp held 0.282 V under its own vtop
${body}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata ${on_file} ${vectors}
alter vselect dc = 0
op
wrdata ${off_file} ${vectors}
echo "deck_done = 1"
.endc
.end
