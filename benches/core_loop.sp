Loop gain of the core alone, Tian probe between out and fb
.include cells/well_diodes.sp

* supply and the mid-code bias current that the trim DAC sinks from M8
VDDA vdda 0 {vdd}
IBIAS ibias 0 1u

* common-mode level through the output impedance of cm_bias (7 units of 100 kOhm, 2 pF)
VCMSRC vcm_src 0 0.35
RCM vcm_src vcm 700k
CCM vcm 0 2p

* electrodes at rest
REP 0 in_p 100k
CEP 0 in_p 10n
REN 0 in_n 100k
CEN 0 in_n 10n

XCORE vdda 0 in_p in_n vcm ibias out fb mid_p mid_n en settle_gate cancel_gate afe_core

* normal operation: EN high, settle switches off
VEN en 0 {vdd}
VSETTLE settle_gate 0 {vdd}
VCANCEL cancel_gate 0 0
XWELLS 0 mid_p vcm mid_n fb well_diodes
CLOAD out 0 2p

* Middlebrook probe at the break, out drives fb
VPROBE fb out dc 0 ac 0
IPROBE 0 fb dc 0 ac 0

* Newton stalls at the TOhm input nodes when cold, so they are seeded
.nodeset v(xcore.inp)=0.35 v(xcore.inn)=0.35 v(out)=0.35 v(mid_p)=0.35 v(mid_n)=0.35
+ v(ibias)={vdd-1.05} v(xcore.tail)=1.35 v(xcore.o1)=0.65 v(xcore.mir)=0.65

.control
op
let out_dc_v = v(out)
let tail_vsd_v = v(vdda) - v(xcore.tail)
print out_dc_v tail_vsd_v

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
