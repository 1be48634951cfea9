Bias start-up after EN rises
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp

* EN falls at 10 us from normal operation and rises again 1 ms later, SETTLE held low
VEN en_drive 0 pwl(0 {vdd} 10u {vdd} 11u 0 1010u 0 1011u {vdd})
REN_DRIVE en_drive en 1k
RSETTLE 0 settle 1k

* electrodes at rest
VINP src_p 0 0
VINN src_n 0 0
REP src_p in_p 100k
CEP src_p in_p 10n
REN src_n in_n 100k
CEN src_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
CLOAD out 0 2p

.include benches/channel_nodeset.sp

.control
save i(VDDA) i(VDDB) v(en) v(xdut.xbias.vr) v(vref) v(vcm)
let rise_start = 1010u
let stop_time = rise_start + 300u
tran 0.5u $&stop_time 0 0.5u

* op-amp current before EN falls and at the end of the run
let after_start = stop_time - 50u
meas tran opamp_before avg i(VDDA) from=1u to=9u
meas tran opamp_after avg i(VDDA) from=$&after_start to=$&stop_time
let opamp_before_ua = -opamp_before*1e6
let opamp_after_ua = -opamp_after*1e6
let opamp_change_pct = 100*(opamp_after_ua - opamp_before_ua)/opamp_before_ua
print opamp_before_ua opamp_after_ua opamp_change_pct

* supply current just before EN rises
let low_start = rise_start - 200u
meas tran vdda_low avg i(VDDA) from=$&low_start to=$&rise_start
meas tran vddb_low avg i(VDDB) from=$&low_start to=$&rise_start
let low_current_na = -(vdda_low + vddb_low)*1e9
print low_current_na

* compare vr with the reference at the block's pin, from the start of EN's edge
let error = abs(v(xdut.xbias.vr) - v(vref))/v(vref)
let final_error = error[length(error)-1]
let t_in = -1
meas tran t_in when error=0.01 cross=last
if final_error < 0.01
  if t_in > rise_start
    let wake_startup_us = (t_in - rise_start)*1e6
    print wake_startup_us
  end
end
.endc
.end
