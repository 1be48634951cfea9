* Pseudo-resistor, two pfet stages, with its settle switch
.subckt pseudo_res a b m settle_gate cancel_gate
Xelement a b m pseudo_res_element

* Settle switches, one across each stage and in that stage's own well, so that every
* junction sits at zero bias at rest and lies across one stage. The middle node is reset
* too, and each switch's body sits at one of its own ends.
XS1 a settle_gate m m sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58 $ lvt, so it conducts with VSG = VCM; 1 um so that every ss_cold mismatch sample settles within 1 ms; minimum contacted diffusion on a
XS3 m settle_gate b b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 pd=2.58 as=0.29 ps=2.58 $ same unit, in stage 2's well on b, which takes its release charge

* The release edge lifts the stage 1 well through XS1's gate-to-well capacitance (about
* 2.8 fF, 2.4 to 2.9 fC in the release_charge bench). A device with every terminal on that well, driven by the opposite
* edge, takes the same charge back.
XS2 m cancel_gate m m sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 pd=2.58 as=0.29 ps=2.58 $ standard Vt, so it stays out of inversion at VSG = VCM and takes back the well charge alone
.ends pseudo_res

* The element alone
.subckt pseudo_res_element a b m

* The n-well diodes of both stages live in well_diodes, outside the drawn core,
* because Magic extracts no well-to-substrate junction.

* stage 1, well on m so node a carries no well current
XM1 m m a m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 pd=1.42 as=0.0588 ps=0.70 $ conducts a > m; minimum width, node a on half of one shared 0.28 um diffusion
XM2 a a m m sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 pd=0.70 as=0.1218 ps=1.42 $ conducts m > a; l=1 gives 0.32 pS at ff and 70 C, l=0.5 gives 0.79 pS

* stage 2, well on b
XM3 b b m b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 pd=1.42 as=0.0588 ps=0.70 $ conducts m > b; same unit as stage 1
XM4 m m b b sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.0588 pd=0.70 as=0.1218 ps=1.42 $ conducts b > m, carries the stage 1 well leakage
.ends pseudo_res_element
