* Two-stage Miller op-amp
.subckt opamp vdd vss inp inn out ibias tail o1 mir

* Input pair, n-well on the common source
XM1a mir inn tail tail sky130_fd_pr__pfet_01v8 w=79 l=4 ad=22.91 as=22.91 pd=158.58 ps=158.58 $ size_opamp.py: 4 x 79/4, gm/ID 17.4, Cp 4.27 pF (input_cap bench 4.25 pF), noise within 5% of its optimum
XM1b mir inn tail tail sky130_fd_pr__pfet_01v8 w=79 l=4 ad=22.91 as=22.91 pd=158.58 ps=158.58 $ L = 4 keeps VA near 75 V
XM1c mir inn tail tail sky130_fd_pr__pfet_01v8 w=79 l=4 ad=22.91 as=22.91 pd=158.58 ps=158.58
XM1d mir inn tail tail sky130_fd_pr__pfet_01v8 w=79 l=4 ad=22.91 as=22.91 pd=158.58 ps=158.58
XM2a o1 inp tail tail sky130_fd_pr__pfet_01v8 w=79 l=4 ad=22.91 as=22.91 pd=158.58 ps=158.58 $ matches M1
XM2b o1 inp tail tail sky130_fd_pr__pfet_01v8 w=79 l=4 ad=22.91 as=22.91 pd=158.58 ps=158.58
XM2c o1 inp tail tail sky130_fd_pr__pfet_01v8 w=79 l=4 ad=22.91 as=22.91 pd=158.58 ps=158.58
XM2d o1 inp tail tail sky130_fd_pr__pfet_01v8 w=79 l=4 ad=22.91 as=22.91 pd=158.58 ps=158.58

* Mirror load, two in series on each side
XM3a mir mir n3a vss sky130_fd_pr__nfet_01v8 w=31 l=20 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ size_opamp.py: quietest stack with VGS within 50 mV of M6
XM3b n3a mir vss vss sky130_fd_pr__nfet_01v8 w=31 l=20 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ so mir sits at o1, and the pair's gds cancels in common mode
XM4a o1 mir n4a vss sky130_fd_pr__nfet_01v8 w=31 l=20 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ matches M3, mirror pole at 303 kHz
XM4b n4a mir vss vss sky130_fd_pr__nfet_01v8 w=31 l=20 ad=8.99 as=8.99 pd=62.58 ps=62.58

* Bias diode
XM8 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ size_opamp.py: gm/ID 16.7 for VSD,sat 0.12 V, VA 45 V

* Tail, 5 x M8
XM5a tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ unit of M8
XM5b tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM5c tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM5d tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM5e tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Second stage
XM6 out o1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ size_opamp.py: gm6 57 uS for the output pole at 3.5 x GBW
XM7a out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ unit of M8, 4 uA in all
XM7b out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM7c out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM7d out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Compensation, left-half-plane zero
XRz o1 nz vss sky130_fd_pr__res_high_po w=0.35 l=42.1 $ size_opamp.py: 40.1 kOhm, zero at GBW against the mirror doublet
XCc1 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ size_opamp.py: 34 units for gm1/(2 pi 1 MHz)
XCc2 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc3 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc4 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc5 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc6 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc7 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc8 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc9 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc10 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc11 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc12 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc13 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc14 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc15 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc16 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc17 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc18 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc19 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc20 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc21 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc22 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc23 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc24 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc25 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc26 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc27 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc28 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc29 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc30 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc31 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc32 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc33 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc34 nz out sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends opamp
