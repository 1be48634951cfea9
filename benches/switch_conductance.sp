Conductance that the off settle switch adds to one element
.include cells/pseudo_res.sp
.include cells/well_diodes.sp

* Both ends sit at VCM, as at rest. Each middle node floats on its well diode, as in the core.
VA a 0 dc 0.35 ac 1
VB b 0 dc 0.35
VA0 a0 0 dc 0.35 ac 1
VGATE gate 0 {vdd}
VCANCEL cancel 0 0

* the element with its switch held off, and the element alone
XWITH a b m gate cancel pseudo_res
XALONE a0 b m0 pseudo_res_element
XWELLS 0 m b m0 b well_diodes

.control
op
ac lin 1 10u 10u
let g_with = real(-i(va))
let g_alone = real(-i(va0))
let g_added_ps = (g_with - g_alone)*1e12
let g_element_ps = g_alone*1e12
let g_with_ps = g_with*1e12
print g_element_ps g_with_ps g_added_ps
.endc
.end
