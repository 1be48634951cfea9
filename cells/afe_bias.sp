* Elkwood-AFE bias block
.subckt afe_bias vdd vss vref iout vcm trim0 trim1 trim2 trim3 servo_out pass_gate
+ en settle settle_gate cancel_gate

* The servo's output and the pass devices' gate are separate ports, joined one level up,
* so that a bench can open the servo loop between them once the block is extracted flat.

* servo forces vr to vref
Xamp vdd vss vr vref servo_out bias en_n servo_amp
Xcore vdd vss pass_gate vr bias idac icm en en_n bias_core

* trim DAC into the op-amp's bias mirror
Xdac vdd vss idac iout trim0 trim1 trim2 trim3 trim_dac

* common-mode level, 0.7 x VREF
Xcm vss icm vcm cm_bias

* mode pins, static CMOS from VDDB
Xmode vdd vss en settle en_n settle_gate cancel_gate mode_buf
.ends afe_bias
