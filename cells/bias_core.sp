* Bias core with pass device, resistor and mirrors
.subckt bias_core vdd vss gate vr bias idac icm en en_n

* Every mirror device is one 0.1 uA unit, L=4 for Early voltage and narrow to keep the
* gate node fast, because its pole is the second pole of the servo loop.

* mirror diode, 0.2 uA, load of the servo output stage
XMD1 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass device, 1 uA
XMP1 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP8 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10 vr gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DAC input leg, 0.5 uA
XMI1 idac gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2 idac gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3 idac gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI4 idac gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI5 idac gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cm_bias leg, 0.5 uA
XMC1 icm gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2 icm gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3 icm gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC4 icm gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC5 icm gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* servo tail, 0.1 uA
XMT1 bias gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down: the mirror gate to VDD while EN is low, so every leg above is off
XPU gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, it only fights leakage and adds little to the servo's second pole

* bias resistor, 5 units of 100 kOhm matched to cm_bias
XR1 vr r1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR5 r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* start-up trickle into the servo tail, switched off once the mirrors carry current
* A weak pull-up holds kill high while no mirror current flows, so run is low and the
* stack feeds the servo tail. Once running, a copy of the bias current holds kill at VSS,
* run goes to VDD and the stack is off, so nothing is injected into the servo loop.
XSU1 sense gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one mirror unit, 0.1 uA sense current
XSU2 sense sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sense diode
XSU3 kill sense vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.68 ps=3.68 $ 4 x the diode, sinks 0.4 uA against the pull-up
XSU4 p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up stack of eight, 128 um long for 50 to 130 nA
XSU5 p2 vss p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU6 p3 vss p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU7 p4 vss p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU8 p5 vss p4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU9 p6 vss p5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU10 p7 vss p6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU11 kill vss p7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU12 run kill vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter, kill to run
XSU13 run kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 s1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trickle stack, about 0.1 uA while run is low
XS2 s2 run s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 s3 run s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0 bias en_n s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the trickle while EN is low, short beside the 48 um stack
.ends bias_core
