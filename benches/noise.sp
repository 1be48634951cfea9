Input-referred noise of the channel
.include cells/afe_channel.sp
.include cells/cap_counts.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp
.include benches/modes_normal.sp

* electrodes, noiseless so the row leaves out their own noise
Vsource_p source_p 0 dc 0 ac 1
Vsource_n source_n 0 dc 0
Relectrode_p source_p in_p 100k noisy=0
Celectrode_p source_p in_p 10n
Relectrode_n source_n in_n 100k noisy=0
Celectrode_n source_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
Cload out 0 2p

* one capacitor unit, to read Cin at this corner
Vprobe_c probe_c 0 dc 0
Xprobe_c probe_c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* simulation temperature as a node voltage
Btemperature temperature 0 v=temper

.include benches/channel_nodeset.sp

.control
* operating point of both input nodes
op
let temperature_c = v(temperature)
let dc_inp = v(xdut.xcore.inp)
let dc_vcm = v(vcm)
let dc_inn = v(xdut.xcore.inn)
let dc_out = v(out)
print temperature_c dc_inp dc_vcm dc_inn dc_out
set noise_temp = $&temperature_c

* unit capacitance at this corner
alter vprobe_c ac = 1
ac lin 1 1k 1k
let c_unit = imag(-i(vprobe_c)) / (2 * pi * 1k)
set noise_cunit = $&c_unit
alter vprobe_c ac = 0


* Conductance of each element in place, from the current that Cin carries into its node.
* Every other admittance on the node is a capacitance, so the real part is the element alone.
alter vsource_p ac = 1
alter vsource_n ac = 0
ac lin 1 1m 1m
let w_cin = 2 * pi * real(frequency) * cin_p_units * $noise_cunit
let g_p = real(j(w_cin) * (v(in_p) - v(xdut.xcore.inp)) / (v(xdut.xcore.inp) - v(vcm)))
set noise_gp = $&g_p
alter vsource_p ac = 0
alter vsource_n ac = 1
ac lin 1 1m 1m
let w_cin = 2 * pi * real(frequency) * cin_n_units * $noise_cunit
let g_n = real(j(w_cin) * (v(in_n) - v(xdut.xcore.inn)) / (v(xdut.xcore.inn) - v(out)))
set noise_gn = $&g_n
alter vsource_n ac = 0
alter vsource_p ac = 1
echo "g_p_s = $noise_gp"
echo "g_n_s = $noise_gn"
echo "c_unit_f = $noise_cunit"

* .noise from 1 Hz to 1 kHz on the sparse solver, because KLU breaks .noise
option sparse
noise v(out) vsource_p dec 20 1 1k
let sim_vrms = inoise_total
set noise_sim = $&sim_vrms

* terms for the post script
echo "sim_vrms $noise_sim" > noise_terms.txt
echo "g_p_s $noise_gp" >> noise_terms.txt
echo "g_n_s $noise_gn" >> noise_terms.txt
echo "c_unit_f $noise_cunit" >> noise_terms.txt
echo "temperature_c $noise_temp" >> noise_terms.txt

* Write the input noise density for the datasheet. The spectrum is the plot made
* just before the totals, and it holds no pseudo-resistor term (noise_post.py adds that).
setplot previous
set wr_singlescale
set wr_vecnames
wrdata input_noise_density.txt inoise_spectrum
.endc
.end
