* Pseudo-resistor, two pfet stages
.subckt pseudo_res a b vss

* stage 1, well on n1 so node a carries no well current
XM1 n1 n1 a n1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 pd=1.42 as=0.0588 ps=0.70 $ conducts a > n1; minimum width, node a on half of one shared 0.28 um diffusion
XM2 a a n1 n1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 pd=0.70 as=0.1218 ps=1.42 $ conducts n1 > a; l=1 gives 0.32 pS at ff and 70 C, l=0.5 gives 0.79 pS

* The pfet model has no well-to-substrate junction, so it is added here from the
* kit's n-well diode, which has the ps2nw leakage. A well over 24 um2 raises G.
Xwell1 vss n1 sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14 $ drawn well 12 um2, 14 um

* stage 2, well on b
XM3 b b n1 b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 pd=1.42 as=0.0588 ps=0.70 $ conducts n1 > b; same unit as stage 1
XM4 n1 n1 b b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 pd=0.70 as=0.1218 ps=1.42 $ conducts b > n1, carries well 1 leakage
Xwell2 vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14 $ drawn well 12 um2, 14 um
.ends pseudo_res
