* AFE core
.subckt afe_core vdda vss in_p in_n vcm ibias out fb mid_p mid_n en settle_gate cancel_gate

* The nets that benches seed or probe (inp, inn, tail, o1, mir, mid_p, mid_n) are
* nets of this cell, labelled in its layout, so they keep their names when extracted.

* op-amp, inputs on the array top plates
Xamp vdda vss inp inn out ibias tail o1 mir opamp

* input and feedback capacitors
Xcaps in_p in_n inp inn fb vcm vss cap_array

* DC paths for the two input nodes, each with its settle switch
Xres_p inp vcm mid_p settle_gate cancel_gate pseudo_res
Xres_n inn fb mid_n settle_gate cancel_gate pseudo_res

* power-down: the bias node to VDDA, so every op-amp mirror is off while EN is low
XPD ibias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 $ off at EN high, its leakage a few fA against the 1 uA bias
.ends afe_core
