Settle pulse after a 300 mV electrode step
.include benches/settle_channel.sp

.control
save v(out) v(vcm)
tran 0.5u 5.05m 0 2u uic

* OUT before the step, and 1 ms after the second pulse ends, each over 50 us
meas tran out_reference_v avg v(out) from=2.95m to=3m
meas tran vcm_reference_v avg v(vcm) from=2.95m to=3m
let settled_offset_mv = (out_reference_v - vcm_reference_v)*1000
print settled_offset_mv
meas tran out_peak_v max v(out) from=3m to=4m
meas tran out_after_v avg v(out) from=5m to=5.05m
let error_rising_mv = (out_after_v - out_reference_v)*1000
print error_rising_mv
set error_rising = $&error_rising_mv

* repeat with a falling step
alter @vsource_p[pwl] = [ 0 0 3m 0 3.001m -0.3 ]
tran 0.5u 5.05m 0 2u uic
meas tran out_reference_falling_v avg v(out) from=2.95m to=3m
meas tran out_dip_v min v(out) from=3m to=4m
meas tran out_after_falling_v avg v(out) from=5m to=5.05m
let error_falling_mv = (out_after_falling_v - out_reference_falling_v)*1000
print error_falling_mv

* write the falling step, the slower polarity, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle_falling.txt v(out)

* the row takes the worse polarity
let settle_error_mv = abs($error_rising)
if abs(error_falling_mv) > settle_error_mv
  let settle_error_mv = abs(error_falling_mv)
end
print settle_error_mv
.endc
.end
