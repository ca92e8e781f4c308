* picramp search: compliance of the ramp sink at word 127
${models}

Vdda vdda 0 ${vdd}
Vccd vccd 0 ${vdd}
Vssa vssa 0 0
Vforce pin 0 1.0

${bias}
Iref 0 iref 5u
Rref iref 0 10meg
Xbias iref bias_vbn bias_vbnc vbp vbpc vtop vdda vssa picramp_bias

${body}
.end
