Loop gain of the channel, Tian probe between out and fb
.include cells/bias_gen.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp

* electrodes at rest
REP 0 in_p 100k
CEP 0 in_p 10n
REN 0 in_n 100k
CEN 0 in_n 10n

* Channel wired as afe_channel, with out and fb brought out apart.
* The instance names match the channel's, so the shared starting point applies.
.subckt channel_open VDDA VDDB VSS VREF IN_P IN_N OUT FB VCM TRIM0 TRIM1 TRIM2 TRIM3
Xbias VDDB VSS VREF idac icm bias_gen
Xdac VDDB VSS idac ibias TRIM0 TRIM1 TRIM2 TRIM3 trim_dac
Xcm VSS icm VCM cm_bias
Xcore VDDA VSS IN_P IN_N VCM ibias OUT FB mid_p mid_n afe_core
Xwells VSS mid_p VCM mid_n FB well_diodes
.ends channel_open

XDUT vdda vddb 0 vref in_p in_n out fb vcm trim0 trim1 trim2 trim3 channel_open
CLOAD out 0 2p

* Middlebrook probe at the break, out drives fb
VPROBE fb out dc 0 ac 0
IPROBE 0 fb dc 0 ac 0
.include benches/channel_nodeset.sp

.control
* inject voltage
alter @vprobe[acmag] = 1
ac dec 20 1 1g
* inject current
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g

* combine both runs into the loop gain
let tv = -ac1.v(out)/ac1.v(fb)
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(tloop)
let tphase = 180/pi*cph(tloop)

* find the unity crossing, and print no margin without one
let ugf = -1
meas ac ugf when tmag=0 fall=1
if ugf > 0
  meas ac phase_at_ugf find tphase at=ugf
  let phase_margin_deg = 180 + phase_at_ugf
  let ugf_hz = ugf
  print phase_margin_deg ugf_hz
end
.endc
.end
