Op-amp unity-gain loop through a double-injection probe
.include cells/opamp.sp
.option sparse

* Supply and bias
Vdda vdda 0 {vdd}
Ibias ibias 0 1u
Vcm inp 0 0.35

* Follower, probe between out and inn
Vprobe out inn dc 0 ac 1
Iprobe 0 inn dc 0 ac 0
Xdut vdda 0 inp inn out ibias tail o1 mir opamp
Cload out 0 2p

.control
* Voltage injection
ac dec 40 1k 100meg
let voltage_ratio = -v(out) / v(inn)

* Current injection
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 1k 100meg
let current_ratio = -i(vprobe) / (1 + i(vprobe))

* Combine, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv = ac1.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg

* Lowest trim code
alter Ibias dc=0.75u
alter @Vprobe[acmag] = 1
alter @Iprobe[acmag] = 0
ac dec 40 1k 100meg
let voltage_ratio = -v(out) / v(inn)
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 1k 100meg
let current_ratio = -i(vprobe) / (1 + i(vprobe))
let tv = ac3.voltage_ratio
let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_low_hz when loop_db=0 fall=1
meas ac phase_low find loop_phase at=unity_low_hz
let phase_margin_low_deg = 180 + phase_low
print phase_margin_low_deg
.endc
.end
