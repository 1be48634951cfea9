* Bias core with pass device, resistor and mirrors
.subckt bias_core vdd vss gate vr bias idac icm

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

* bias resistor, 5 units of 100 kOhm matched to cm_bias
XR1 vr r1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR5 r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* start-up trickle into the servo tail
* The stack gates sit on the first resistor tap, so the servo has tail current in the all-off
* state and the trickle falls to a few tens of nA once the tap reaches 0.4 V. The tap keeps
* their gate capacitance off vr, where it would cost servo phase margin.
XS1 s1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 s2 r1 s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 bias r1 s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_core
