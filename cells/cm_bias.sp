* Common-mode reference
.subckt cm_bias vss icm vcm

* series unit keeps the mirror drain off vcm
XR0 icm vcm vss sky130_fd_pr__res_high_po w=0.35 l=100

* 7 units at 0.5 uA give 0.7 x VREF, matched to the bias resistor
XR1 vcm r1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR7 r6 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* bypass, 2 pF of MIM units
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cm_bias
