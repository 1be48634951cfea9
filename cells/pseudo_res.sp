* Pseudo-resistor, two pfet stages
.subckt pseudo_res a b m

* The n-well diodes of both stages live in well_diodes, outside the drawn core,
* because Magic extracts no well-to-substrate junction.

* stage 1, well on m so node a carries no well current
XM1 m m a m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 pd=1.42 as=0.0588 ps=0.70 $ conducts a > m; minimum width, node a on half of one shared 0.28 um diffusion
XM2 a a m m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 pd=0.70 as=0.1218 ps=1.42 $ conducts m > a; l=1 gives 0.32 pS at ff and 70 C, l=0.5 gives 0.79 pS

* stage 2, well on b
XM3 b b m b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 pd=1.42 as=0.0588 ps=0.70 $ conducts m > b; same unit as stage 1
XM4 m m b b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 pd=0.70 as=0.1218 ps=1.42 $ conducts b > m, carries the stage 1 well leakage
.ends pseudo_res
