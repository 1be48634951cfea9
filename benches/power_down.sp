Channel supply current with EN low
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp

* EN falls at 10 us from normal operation, SETTLE held low
VEN en_drive 0 pwl(0 {vdd} 10u {vdd} 11u 0)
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
save i(VDDA) i(VDDB) v(en) v(xdut.xbias.vr) v(vcm)
tran 1u 20m 0 20u

* Average the supplies over the last 5 ms. The op-amp's nodes discharge for several ms
* after EN falls, so an earlier window reads up to twice the settled VDDA current at ff_hot.
let stop_time = time[length(time) - 1]
let window_start = stop_time - 5m
meas tran vdda_avg avg i(VDDA) from=$&window_start to=$&stop_time
meas tran vddb_avg avg i(VDDB) from=$&window_start to=$&stop_time
meas tran vr_end find v(xdut.xbias.vr) at=$&stop_time
meas tran vcm_end find v(vcm) at=$&stop_time
let vdda_current_na = -vdda_avg*1e9
let vddb_current_na = -vddb_avg*1e9
let power_down_current_na = vdda_current_na + vddb_current_na
print vr_end vcm_end
print vdda_current_na vddb_current_na

* print no total from a run that stopped short
if stop_time > 19.9m
  print power_down_current_na
end
.endc
.end
