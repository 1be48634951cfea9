* Elkwood-AFE bias block
.subckt afe_bias vdd vss vref iout vcm trim0 trim1 trim2 trim3 servo_out pass_gate

* The servo's output and the pass devices' gate are separate ports, joined one level up,
* so that a bench can open the servo loop between them once the block is extracted flat.

* servo forces vr to vref
Xamp vdd vss vr vref servo_out bias servo_amp
Xcore vdd vss pass_gate vr bias idac icm bias_core

* trim DAC into the op-amp's bias mirror
Xdac vdd vss idac iout trim0 trim1 trim2 trim3 trim_dac

* common-mode level, 0.7 x VREF
Xcm vss icm vcm cm_bias
.ends afe_bias
