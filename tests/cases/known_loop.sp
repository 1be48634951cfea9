Loop with a known gain for the probe benches
* The loop gain is 100 / (1 + s 100 ns)^2 with the probe loaded by 10 pF through 10 kOhm,
* so the crossing is at 15.836 MHz with -168.52 deg, a margin of 11.48 deg.
Vcm pos 0 0
G1 0 x pos DRIVEN 1e-3
R1 x 0 1e5
C1 x 0 1p
E2 y 0 x 0 1
Ro y DRIVER 1e4
VPROBE DRIVEN DRIVER dc 0 ac 0
IPROBE 0 DRIVEN dc 0 ac 0
Cin DRIVEN 0 10p
Vvr vr 0 0.5
Vvref vref 0 0.5
