Supply current settling after a trim code change
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/modes_normal.sp

* Trim pins through 1k from drivers at the VDDB level, mid code 8 until 10 us, then
* 10 ns edges to code 0. The control block rewrites the drivers for the step to code 15.
Vcode0 code0 0 pwl(0 0 10u 0 10.01u 0)
Vcode1 code1 0 pwl(0 0 10u 0 10.01u 0)
Vcode2 code2 0 pwl(0 0 10u 0 10.01u 0)
Vcode3 code3 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
Rtrim0 code0 trim0 1k
Rtrim1 code1 trim1 1k
Rtrim2 code2 trim2 1k
Rtrim3 code3 trim3 1k

* electrodes at rest
Vsource_p source_p 0 dc 0
Vsource_n source_n 0 dc 0
Relectrode_p source_p in_p 100k
Celectrode_p source_p in_p 10n
Relectrode_n source_n in_n 100k
Celectrode_n source_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
Cload out 0 2p

.include benches/channel_nodeset.sp

.control
save i(vdda) v(vddb)

* Integrate with Gear. Trapezoidal ringing puts about 2 % of noise on I(VDDA) at ss_cold,
* twenty times the settling band.
option method=gear

* Read the mid-code current and the driver level
op
let idd_code8_ua = -i(vdda) * 1e6
let level_v = v(vddb)
print idd_code8_ua
set level = $&level_v

* Step from code 8 to code 0
* Keep the step at 10 ns. At 50 ns the crossing of the 0.1 % band reads up to 10 % early.
tran 10n 100u
let idd = -i(vdda)
let idd_final = idd[length(idd) - 1]
let error = abs(idd - idd_final) / idd_final
let settled_at = -1
meas tran settled_at when error=1e-3 cross=last from=10u
let step_us = (settled_at - 10u) * 1e6
let final_ua = idd_final * 1e6
set step_final_ua = $&final_ua
set step_settle_us = $&step_us
set step_measured = 0
if settled_at > 10u
  set step_measured = 1
end
echo "code 8 to 0: final $step_final_ua uA, settled after $step_settle_us us"

* Compare the end of the step with the operating point at code 0
alter @vcode3[pwl] = [ 0 0 10u 0 10.01u 0 ]
op
let idd_code0_ua = -i(vdda) * 1e6
print idd_code0_ua
let end_error_code0 = abs($step_final_ua / idd_code0_ua - 1)
let end_error_code0_pct = 100 * end_error_code0
print end_error_code0_pct
if end_error_code0 < 1e-3
  if $step_measured = 1
    let settle_to_code0_us = $step_settle_us
    print settle_to_code0_us
    set settle_code0 = $step_settle_us
  end
else
  echo "code 8 to 0: the transient ends more than 0.1 % off the operating point"
end

* Step from code 8 to code 15
alter @vcode0[pwl] = [ 0 0 10u 0 10.01u $level ]
alter @vcode1[pwl] = [ 0 0 10u 0 10.01u $level ]
alter @vcode2[pwl] = [ 0 0 10u 0 10.01u $level ]
alter @vcode3[pwl] = [ 0 $level 10u $level 10.01u $level ]
tran 10n 100u
let idd = -i(vdda)
let idd_final = idd[length(idd) - 1]
let error = abs(idd - idd_final) / idd_final
let settled_at = -1
meas tran settled_at when error=1e-3 cross=last from=10u
let step_us = (settled_at - 10u) * 1e6
let final_ua = idd_final * 1e6
set step_final_ua = $&final_ua
set step_settle_us = $&step_us
set step_measured = 0
if settled_at > 10u
  set step_measured = 1
end
echo "code 8 to 15: final $step_final_ua uA, settled after $step_settle_us us"

* Compare the end of the step with the operating point at code 15
alter @vcode0[pwl] = [ 0 $level 10u $level 10.01u $level ]
alter @vcode1[pwl] = [ 0 $level 10u $level 10.01u $level ]
alter @vcode2[pwl] = [ 0 $level 10u $level 10.01u $level ]
op
let idd_code15_ua = -i(vdda) * 1e6
print idd_code15_ua
let end_error_code15 = abs($step_final_ua / idd_code15_ua - 1)
let end_error_code15_pct = 100 * end_error_code15
print end_error_code15_pct
if end_error_code15 < 1e-3
  if $step_measured = 1
    let settle_to_code15_us = $step_settle_us
    print settle_to_code15_us
    set settle_code15 = $step_settle_us
  end
else
  echo "code 8 to 15: the transient ends more than 0.1 % off the operating point"
end

* Report the slower step, only when both were measured
if $?settle_code0
  if $?settle_code15
    let settle_us = max($settle_code0, $settle_code15)
    print settle_us
  end
end
.endc
.end
