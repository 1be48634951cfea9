* Bias generator
.subckt bias_gen vdd vss vref idac icm

* servo forces vr to vref
Xamp vdd vss vr vref gate bias servo_amp
Xcore vdd vss gate vr bias idac icm bias_core
.ends bias_gen
