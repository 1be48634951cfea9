* Pseudo-resistor well diodes
.subckt well_diodes vss mid_p vcm mid_n fb

* The pfet model has no well-to-substrate junction and Magic extracts none, so the
* kit's n-well diode (ps2nw leakage) is added here beside the core in every view.
* Area and perimeter are those of the drawn wells: stage 1 holds its settle switch and
* the cancelling device, stage 2 its settle switch.

* element on inp, stage 1 well on its middle node, stage 2 well on vcm
Xwell_p1 vss mid_p sky130_fd_pr__model__parasitic__diode_pd2nw area=14.89 perim=16.90
Xwell_p2 vss vcm sky130_fd_pr__model__parasitic__diode_pd2nw area=13.14 perim=16.90

* element on inn, stage 2 well on fb
Xwell_n1 vss mid_n sky130_fd_pr__model__parasitic__diode_pd2nw area=14.89 perim=16.90
Xwell_n2 vss fb sky130_fd_pr__model__parasitic__diode_pd2nw area=13.14 perim=16.90
.ends well_diodes
