AC response of the channel
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp
.include benches/modes_normal.sp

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
let tail_vsd_v = v(vdda) - v(xdut.xcore.tail)
let inp_dc_v = v(xdut.xcore.inp)
let inn_dc_v = v(xdut.xcore.inn)
let out_dc_v = v(out)
let vcm_dc_v = v(vcm)
let out_offset_mv = abs(out_dc_v - vcm_dc_v)*1000
print tail_vsd_v inp_dc_v inn_dc_v out_dc_v vcm_dc_v out_offset_mv

* sweep from 1 uHz, since the cold corner sits near 0.1 mHz
ac dec 20 1u 100meg
let gain = vdb(out)
meas ac gain_100hz_db find gain at=100
let target = gain_100hz_db - 3
meas ac f_lower_hz when gain=target rise=1
meas ac f_upper_hz when gain=target fall=last

* write the gain curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata gain_vs_frequency.txt gain
.endc
.end
