* AFE core
.subckt afe_core vdda vss in_p in_n vcm ibias out fb mid_p mid_n

* The nets that benches seed or probe (inp, inn, tail, o1, mir, mid_p, mid_n) are
* nets of this cell, labelled in its layout, so they keep their names when extracted.

* op-amp, inputs on the array top plates
Xamp vdda vss inp inn out ibias tail o1 mir opamp

* input and feedback capacitors
Xcaps in_p in_n inp inn fb vcm vss cap_array

* DC paths for the two input nodes
Xres_p inp vcm mid_p pseudo_res
Xres_n inn fb mid_n pseudo_res
.ends afe_core
