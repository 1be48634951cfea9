Bias servo loop gain, Tian probe between the servo output and the pass-device gate

* drive supply and reference
Vsup vdd 0 {vdd}
Vref vref_source 0 0.5
Rref vref_source vref 1k

* open the loop between the block's break ports, servo output to pass-device gate
Xbias vdd 0 vref iout vcm trim0 trim1 trim2 trim3 out gate
+ en settle settle_gate cancel_gate afe_bias

* normal operation, EN high and SETTLE low
Ren vdd en 1k
Rsettle settle 0 1k
Vinj gate out dc 0 ac 0
Iinj 0 gate dc 0 ac 0

* load the DAC output at mid code
Vout iout 0 0.8
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 vdd 1k

.control
save v(gate) v(out) i(vinj) v(xbias.vr) v(vref)
op
let vr_v = v(xbias.vr)
let vref_v = v(vref)
print vr_v vref_v

* inject voltage
alter @vinj[acmag] = 1
ac dec 20 1 1g
* inject current
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g

* combine both runs into the loop gain (Middlebrook)
let tv = -ac1.v(out)/ac1.v(gate)
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(tloop)
let tphase = 180/pi*cph(tloop)
let loop_gain_db = tmag[0]
print loop_gain_db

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
