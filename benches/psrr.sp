Channel supply rejection
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp
.include benches/modes_normal.sp

* electrodes at rest, differential drive for the reference gain
Vsource_p source_p 0 dc 0 ac 0.5
Vsource_n source_n 0 dc 0 ac 0.5 180
Relectrode_p source_p in_p 100k
Celectrode_p source_p in_p 10n
Relectrode_n source_n in_n 100k
Celectrode_n source_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
Cload out 0 2p

.include benches/channel_nodeset.sp

.control
save v(out) v(source_p) v(source_n) v(vdda) v(vddb)

* Check the rest point
op
let out_dc_v = v(out)
print out_dc_v

* Measure the differential gain in 50 Hz steps, which land on 50 Hz and 1 kHz
ac lin 20 50 1k
let gain = mag(v(out) / (v(source_p) - v(source_n)))
let gain_50hz_db = 20 * log10(gain[0])
let gain_1khz_db = 20 * log10(gain[19])
print gain_50hz_db gain_1khz_db
set diff_50hz_db = $&gain_50hz_db
set diff_1khz_db = $&gain_1khz_db
alter vsource_p ac = 0
alter vsource_n ac = 0

* Drive VDDA alone
alter vdda ac = 1
ac lin 20 50 1k
let gain_db = 20 * log10(mag(v(out) / v(vdda)))
let psrr_vdda_50hz_db = $diff_50hz_db - gain_db[0]
let psrr_vdda_1khz_db = $diff_1khz_db - gain_db[19]
print psrr_vdda_50hz_db psrr_vdda_1khz_db
alter vdda ac = 0

* Drive VDDB alone
alter vddb ac = 1
ac lin 20 50 1k
let gain_db = 20 * log10(mag(v(out) / v(vddb)))
let psrr_vddb_50hz_db = $diff_50hz_db - gain_db[0]
let psrr_vddb_1khz_db = $diff_1khz_db - gain_db[19]
print psrr_vddb_50hz_db psrr_vddb_1khz_db
alter vddb ac = 0
.endc
.end
