Op-amp input capacitance in the channel
.include cells/afe_channel.sp
.include cells/cap_counts.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp
.include benches/modes_normal.sp

* electrodes as in the noise bench
Vsource_p source_p 0 dc 0
Vsource_n source_n 0 dc 0
Relectrode_p source_p in_p 100k noisy=0
Celectrode_p source_p in_p 10n
Relectrode_n source_n in_n 100k noisy=0
Celectrode_n source_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
Cload out 0 2p

* one capacitor unit, to read Cin and Cf at this corner
Vprobe_c probe_c 0 dc 0
Xprobe_c probe_c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Test currents run from the tail to each pair drain, where that half's channel noise flows.
* They carry no DC, so the operating point is the noise bench's own.
Ipair_n xdut.xcore.tail xdut.xcore.mir dc 0
Ipair_p xdut.xcore.tail xdut.xcore.o1 dc 0

.include benches/channel_nodeset.sp

.control
* Find the operating point
op
let dc_out = v(out)
print dc_out

* Read the unit capacitance at this corner
alter vprobe_c ac = 1
ac lin 1 10 10
let c_unit = imag(-i(vprobe_c)) / (2 * pi * 10)
set input_cap_unit = $&c_unit
alter vprobe_c ac = 0
let c_unit_ff = $input_cap_unit * 1e15
print c_unit_ff

* Drive one pair half at a time. The output over the differential input is then the noise
* gain to the output, (Cin + Cf + Cp) / Cf. 10 Hz sits far above the input high-pass corner
* and far below the loop's bandwidth.
alter ipair_n ac = 1n
ac lin 1 10 10
let gain_n = real(v(out) / (v(xdut.xcore.inn) - v(xdut.xcore.inp)))
set input_cap_gain_n = $&gain_n
alter ipair_n ac = 0
alter ipair_p ac = 1n
ac lin 1 10 10
let gain_p = real(v(out) / (v(xdut.xcore.inn) - v(xdut.xcore.inp)))
set input_cap_gain_p = $&gain_p
alter ipair_p ac = 0

* Drive in_p for the signal gain
alter vsource_p ac = 1
ac lin 1 10 10
let gain_signal = real(v(out))
set input_cap_signal = $&gain_signal
alter vsource_p ac = 0

* Take Cp, the capacitance beyond Cin and Cf, from each half
let c_f_n = cf_n_units * $input_cap_unit
let c_in_n = cin_n_units * $input_cap_unit
let c_f_p = cf_p_units * $input_cap_unit
let c_in_p = cin_p_units * $input_cap_unit
let cp_n_pf = ($input_cap_gain_n * c_f_n - c_in_n - c_f_n) * 1e12
let cp_p_pf = ($input_cap_gain_p * c_f_p - c_in_p - c_f_p) * 1e12
let cp_pf = (cp_n_pf + cp_p_pf) / 2
print cp_n_pf cp_p_pf cp_pf

* Refer the noise gain to the channel input, (Cin + Cf + Cp) / Cin
let noise_gain_out = ($input_cap_gain_n + $input_cap_gain_p) / 2
let signal_gain = $input_cap_signal
let noise_gain_in = noise_gain_out / signal_gain
print noise_gain_out signal_gain noise_gain_in
.endc
.end
