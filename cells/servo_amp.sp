* Bias servo error amplifier
.subckt servo_amp vdd vss inp inn out bias en_n

* input pair, lvt because the inputs sit at 0.5 V, 16 um^2 each to hold the offset near 6 mV
* Wells sit on the common source (bias) to gain headroom for the tail at 1.62 V and 0 C.
XM1 n3 inn bias bias sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 n1 inp bias bias sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, L=8 for gain with its pole above 3 MHz
XM3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* second stage into the bias_core diode, sized so that n1 sits near the mirror's VGS
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down: n1 to VSS while EN is low, so that M6 draws nothing
* With only the trickle opened, n1 floats on its 3.2 pF and M6 drew 38 nA at tt.
XPD n1 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 to keep its leakage off n1 at 70 C

* dominant pole, 16 MIM units (3.2 pF) for 60 deg at ff_hot
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC8 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC10 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC11 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC12 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC13 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC14 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC15 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC16 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends servo_amp
