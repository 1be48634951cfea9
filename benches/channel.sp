* Channel transient gain at 100 Hz
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp
.include benches/modes_normal.sp

* electrodes: 300 mV offset on IN_P, 1 mV differential tone split across both
VINP src_p 0 DC 0.3 SIN(0.3 0.5m 100)
VINN src_n 0 DC 0 SIN(0 -0.5m 100)
REP src_p in_p 100k
CEP src_p in_p 10n
REN src_n in_n 100k
CEN src_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
CLOAD out 0 2p

.include benches/channel_nodeset.sp

.control
save v(out) v(src_p) v(src_n) v(vcm)
tran 20u 50m
let w = 2*pi*100
let vdiff = v(src_p) - v(src_n)
let out_sin = v(out)*sin(w*time)
let out_cos = v(out)*cos(w*time)
let in_sin = vdiff*sin(w*time)
let in_cos = vdiff*cos(w*time)

* project on the tone over the last three periods
meas tran out_s integ out_sin from=20m to=50m
meas tran out_c integ out_cos from=20m to=50m
meas tran in_s integ in_sin from=20m to=50m
meas tran in_c integ in_cos from=20m to=50m
let out_amp = sqrt(out_s^2 + out_c^2)
let in_amp = sqrt(in_s^2 + in_c^2)
let gain_db = 20*log10(out_amp/in_amp)
let out_dc = v(out)[0]
echo "gain_db = $&gain_db"
echo "out_dc_v = $&out_dc"

* write the tone for the datasheet
set wr_singlescale
set wr_vecnames
wrdata tone_transient.txt v(out) vdiff v(vcm)
.endc
.end
