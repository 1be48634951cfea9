* Tian probe between out and fb, and the loop gain
* Middlebrook probe at the break, out drives fb
VPROBE fb out dc 0 ac 0
IPROBE 0 fb dc 0 ac 0

.control
* operating point, for the guard's range check
op
let out_dc_v = v(out)
print out_dc_v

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
