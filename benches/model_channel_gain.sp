* Model bench, transistor channel gain at 100 Hz
.include cells/afe_channel.sp
.include benches/channel_supplies.sp
.include benches/modes_normal.sp
.include benches/mid_code.sp

* electrodes, differential drive
VSRCP src_p 0 dc 0 ac 0.5
VSRCN src_n 0 dc 0 ac 0.5 180
REP src_p in_p 100k
CEP src_p in_p 10n
REN src_n in_n 100k
CEN src_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
CLOAD out 0 2p

.include benches/channel_nodeset.sp

.control
op
ac lin 1 100 100
let channel_gain = vdb(out)
echo "channel_gain_db = $&channel_gain"
.endc
.end
