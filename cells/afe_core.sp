* AFE core
.subckt afe_core vdda vss in_p in_n vcm ibias out fb

* op-amp, inputs on the array top plates
Xamp vdda vss inp inn out ibias opamp

* input and feedback capacitors
Xcaps in_p in_n inp inn fb vcm vss cap_array

* DC paths for the two input nodes
Xres_p inp vcm vss pseudo_res
Xres_n inn fb vss pseudo_res
.ends afe_core
