AC gain of the whole macro, extracted flat
.include cells/well_diodes.sp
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

* Starting point as benches/channel_nodeset.sp gives it, with the inner nets named as the
* flat macro labels them (a net of instance xcore becomes xcore_name)
.nodeset v(xdut.xcore_inp)=0.35 v(xdut.xcore_inn)=0.35 v(out)=0.35
+ v(mid_p)=0.35 v(mid_n)=0.35
+ v(xdut.xbias_vr)=0.5 v(vcm)=0.35
+ v(xdut.ibias)={vdd-1.05} v(xdut.xcore_tail)=1.35
+ v(xdut.xcore_o1)=0.65 v(xdut.xcore_mir)=0.65

.control
op
let tail_vsd_v = v(vdda) - v(xdut.xcore_tail)
let inp_dc_v = v(xdut.xcore_inp)
let inn_dc_v = v(xdut.xcore_inn)
let out_dc_v = v(out)
let vcm_dc_v = v(vcm)
print tail_vsd_v inp_dc_v inn_dc_v out_dc_v vcm_dc_v

ac dec 20 1 1k
let gain = vdb(out)
meas ac gain_100hz_db find gain at=100
.endc
.end
