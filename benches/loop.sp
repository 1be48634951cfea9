Loop gain of the channel, Tian probe between out and fb
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp
.include benches/modes_normal.sp

* electrodes at rest
REP 0 in_p 100k
CEP 0 in_p 10n
REN 0 in_n 100k
CEN 0 in_n 10n

* Channel with out and fb brought out apart, servo loop closed
XDUT vdda vddb 0 vref in_p in_n out fb servo servo vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n
+ afe_channel_open
XWELLS 0 mid_p vcm mid_n fb well_diodes
CLOAD out 0 2p

.include benches/core_nodeset.sp
.nodeset v(servo)={vdd-1.05}
.include benches/out_fb_probe.sp
.end
