Charge that the settle release puts into an element's middle node
.include cells/pseudo_res.sp
.include cells/mode_buf.sp

* Both ends and the middle node held at VCM, so the middle node's source takes the charge
VA a 0 0.35
VB b 0 0.35
VM m 0 0.35
VA0 a0 0 0.35
VB0 b0 0 0.35
VM0 m0 0 0.35

* SETTLE falls at 10 us with a 1 ns edge, through the mode buffers as in the bias block
VDDB vddb 0 {vdd}
VSETTLE settle 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
VEN en 0 {vdd}
XMODE vddb 0 en settle en_n settle_gate cancel_gate mode_buf

* one element with its cancelling device driven, one with it held at VSS
XWITH a b m settle_gate cancel_gate pseudo_res
XHELD a0 b0 m0 settle_gate 0 pseudo_res

.control
tran 1n 20u 0 1n
meas tran q_with integ i(vm) from=9u to=20u
meas tran q_held integ i(vm0) from=9u to=20u
let release_charge_fc = -q_with*1e15
let uncancelled_charge_fc = -q_held*1e15
print release_charge_fc uncancelled_charge_fc
.endc
.end
