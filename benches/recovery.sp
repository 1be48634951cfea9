Recovery of the channel from an electrode step
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp
.include benches/modes_normal.sp

* 300 mV step on IN_P at 1 s, 1 ms edge, rising first
Vsource_p source_p 0 pwl(0 0 1 0 1.001 0.3)
Relectrode_p source_p in_p 100k
Celectrode_p source_p in_p 10n
Relectrode_n 0 in_n 100k
Celectrode_n 0 in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
Cload out 0 2p
.include benches/channel_nodeset.sp

.control
save v(out) v(xdut.xcore.inp) v(xdut.xcore.inn)
op
let out_rest_v = v(out)
let inp_rest_v = v(xdut.xcore.inp)
print out_rest_v inp_rest_v
set out_rest = $&out_rest_v
set inp_rest = $&inp_rest_v

* Stop at 3000 s. An output still outside 50 mV of rest (1 mV at the input) prints no figure.
tran 1m 3000 0 1
let settle_error = abs(v(out) - $out_rest)
meas tran out_peak_v max v(out) from=1 to=3000
meas tran inp_end_v find v(xdut.xcore.inp) at=3000
let inp_shift_end_v = inp_end_v - $inp_rest
print inp_shift_end_v
meas tran back_in_band_s when settle_error=0.05 fall=last from=1.01
let recovery_s = back_in_band_s - 1
let final_error = settle_error[length(settle_error) - 1]
if final_error < 0.05
  print recovery_s
end

* repeat with a falling step, the slow polarity of the pseudo-resistors
alter @vsource_p[pwl] = [ 0 0 1 0 1.001 -0.3 ]
tran 1m 3000 0 1
let settle_error = abs(v(out) - $out_rest)
meas tran out_dip_v min v(out) from=1 to=3000
let final_error = settle_error[length(settle_error) - 1]
if final_error < 0.05
  meas tran back_in_band_falling_s when settle_error=0.05 fall=last from=1.01
  let recovery_falling_s = back_in_band_falling_s - 1
  print recovery_falling_s
end
.endc
.end
