Op-amp open loop with a DC feedback path
.include cells/opamp.sp
.option sparse

* Supply and bias
Vdda vdda 0 {vdd}
Ibias ibias 0 1u

* Input common mode
Vcm vcm 0 0.35
Vin inp vcm dc 0 ac 1

* DC-only feedback holds out at the input common mode
Lfb out inn 1e12
Cfb inn vcm 1

Xdut vdda 0 inp inn out ibias tail o1 mir opamp
Cload out 0 2p

.control
* Mid-code bias
op
let idd_ua = -i(vdda) * 1e6
let tail_vsd_v = v(vdda) - v(xdut.tail)
let out_v = v(out)
let vsg_m8_v = v(vdda) - v(ibias)
print idd_ua tail_vsd_v out_v vsg_m8_v
let tail_vdsat_v = abs(@m.xdut.xm5a.msky130_fd_pr__pfet_01v8[vdsat])
let gm_pair_us = 4e6 * @m.xdut.xm2a.msky130_fd_pr__pfet_01v8[gm]
let gm_second_us = 1e6 * @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm]
print tail_vdsat_v gm_pair_us gm_second_us

ac dec 20 0.01 100meg
let phase = cph(v(out)) * 180 / pi
meas ac dc_gain_db find vdb(out) at=0.01
meas ac gbw_hz when vdb(out)=0 fall=1
meas ac phase_at_gbw find phase at=gbw_hz
let open_loop_margin_deg = 180 + phase_at_gbw
print open_loop_margin_deg

* Input-referred noise, 1 Hz to 1 kHz
noise v(out) Vin dec 20 1 1k
let input_noise_uv = inoise_total * 1e6
print input_noise_uv
setplot previous
let density_1hz_nv = inoise_spectrum[0] * 1e9
print density_1hz_nv

* Trim extremes
alter Ibias dc=0.75u
op
let idd_low_ua = -i(vdda) * 1e6
let tail_vsd_low_v = v(vdda) - v(xdut.tail)
let out_low_v = v(out)
print idd_low_ua tail_vsd_low_v out_low_v
ac dec 20 0.01 100meg
let phase = cph(v(out)) * 180 / pi
meas ac dc_gain_low_db find vdb(out) at=0.01
meas ac gbw_low_hz when vdb(out)=0 fall=1
meas ac phase_low find phase at=gbw_low_hz
let open_loop_margin_low_deg = 180 + phase_low
print open_loop_margin_low_deg
alter Ibias dc=1.22u
op
let idd_high_ua = -i(vdda) * 1e6
let tail_vsd_high_v = v(vdda) - v(xdut.tail)
let out_high_v = v(out)
print idd_high_ua tail_vsd_high_v out_high_v
ac dec 20 0.01 100meg
let phase = cph(v(out)) * 180 / pi
meas ac dc_gain_high_db find vdb(out) at=0.01
meas ac gbw_high_hz when vdb(out)=0 fall=1
meas ac phase_high find phase at=gbw_high_hz
let open_loop_margin_high_deg = 180 + phase_high
print open_loop_margin_high_deg
.endc
.end
