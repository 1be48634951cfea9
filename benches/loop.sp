Loop gain of the channel, Tian probe between out and fb
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp

* electrodes at rest
REP 0 in_p 100k
CEP 0 in_p 10n
REN 0 in_n 100k
CEN 0 in_n 10n

* Channel with out and fb brought out apart, servo loop closed
XDUT vdda vddb 0 vref in_p in_n out fb servo servo vcm trim0 trim1 trim2 trim3 mid_p mid_n
+ afe_channel_open
XWELLS 0 mid_p vcm mid_n fb well_diodes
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
