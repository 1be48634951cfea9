* Elkwood-AFE channel top level
.subckt afe_channel VDDA VDDB VSS VREF IN_P IN_N OUT VCM TRIM0 TRIM1 TRIM2 TRIM3 SETTLE EN MID_P MID_N

* bias block, servo loop closed here
Xbias VDDB VSS VREF ibias VCM TRIM0 TRIM1 TRIM2 TRIM3 servo servo
+ EN SETTLE settle_gate cancel_gate afe_bias

* core, with its feedback side joined to the output here
Xcore VDDA VSS IN_P IN_N VCM ibias OUT OUT MID_P MID_N
+ EN settle_gate cancel_gate afe_core
.ends afe_channel

* The same channel with both loops open, for the loop benches' probes: out apart from
* fb, and the servo's output apart from the pass devices' gate. Instance names are the
* channel's, so the benches' starting point and probes apply to both.
.subckt afe_channel_open VDDA VDDB VSS VREF IN_P IN_N OUT FB SERVO_OUT PASS_GATE VCM
+ TRIM0 TRIM1 TRIM2 TRIM3 SETTLE EN MID_P MID_N
Xbias VDDB VSS VREF ibias VCM TRIM0 TRIM1 TRIM2 TRIM3 SERVO_OUT PASS_GATE
+ EN SETTLE settle_gate cancel_gate afe_bias
Xcore VDDA VSS IN_P IN_N VCM ibias OUT FB MID_P MID_N
+ EN settle_gate cancel_gate afe_core
.ends afe_channel_open
