Error after a settle pulse while the released charge spreads
.include benches/settle_channel.sp

.control
save v(out)

* Follow the rising step for 10 s, long enough for the middle nodes to discharge into
* the input nodes at 27 C, and read the error against OUT before the step.
option method=gear
tran 1u 10 0 50u uic
meas tran out_reference_v find v(out) at=2.99m
meas tran out_1ms_v find v(out) at=5m
meas tran out_100ms_v find v(out) at=104m
meas tran out_1s_v find v(out) at=1.004
meas tran out_10s_v find v(out) at=10
let error_1ms_mv = (out_1ms_v - out_reference_v)*1000
let error_100ms_mv = (out_100ms_v - out_reference_v)*1000
let error_1s_mv = (out_1s_v - out_reference_v)*1000
let error_10s_mv = (out_10s_v - out_reference_v)*1000
print error_1ms_mv error_100ms_mv error_1s_mv error_10s_mv
.endc
.end
