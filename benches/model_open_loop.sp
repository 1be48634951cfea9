* Model bench, op-amp open loop in the core
.include benches/model_bias_chain.sp

Xcore vdda 0 in_p in_n vcm ibias out fb mid_p mid_n en settle_gate cancel_gate afe_core
Xwells 0 mid_p vcm mid_n fb well_diodes
CLOAD out 0 2p

* The inductor holds out at fb for DC only, so the AC loop is open down to 10 uHz.
LFB out fb 1e18
CFB fb drive 1
VT drive 0 0

* one MIM unit alone
VUNIT unit 0 0
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.nodeset v(xcore.inp)=0.35 v(xcore.inn)=0.35 v(out)=0.35 v(fb)=0.35
+ v(mid_p)=0.35 v(mid_n)=0.35 v(xbias.vr)=0.5 v(vcm)=0.35
+ v(ibias)={vdd-1.05} v(xcore.tail)=1.35 v(xcore.o1)=0.65 v(xcore.mir)=0.65

.control
op
let ibias_dc = i(vibias)
let vcm_dc = v(vcm)
let vref_dc = v(vref)
let out_dc = v(out)
echo "ibias_a = $&ibias_dc"
echo "vcm_v = $&vcm_dc"
echo "vref_v = $&vref_dc"
echo "out_dc_v = $&out_dc"

* unit capacitor
alter vunit ac = 1
ac lin 1 1k 1k
let c_unit = imag(-i(vunit)) / (2 * pi * 1k)
echo "c_unit_f = $&c_unit"
alter vunit ac = 0

* open-loop gain, drive on fb
alter vt ac = 1
ac dec 10 0.1 100meg
let a_ol = v(out) / (v(xcore.inp) - v(xcore.inn))
let a_re = real(a_ol)
let a_im = imag(a_ol)
wrdata open_loop.txt a_re a_im

* open-loop gain at the noise frequencies
ac dec 10 1 1000
let a_ol = v(out) / (v(xcore.inp) - v(xcore.inn))
let a_re = real(a_ol)
let a_im = imag(a_ol)
wrdata noise_band_gain.txt a_re a_im
alter vt ac = 0

* common-mode drive on every input-side net
alter vsp ac = 1
alter vsn ac = 1
alter vt ac = 1
ac lin 1 100 100
let cm_in_p_re = real(v(in_p))
let cm_in_p_im = imag(v(in_p))
echo "cm_in_p_re = $&cm_in_p_re"
echo "cm_in_p_im = $&cm_in_p_im"
let cm_in_n_re = real(v(in_n))
let cm_in_n_im = imag(v(in_n))
echo "cm_in_n_re = $&cm_in_n_re"
echo "cm_in_n_im = $&cm_in_n_im"
let cm_fb_re = real(v(fb))
let cm_fb_im = imag(v(fb))
echo "cm_fb_re = $&cm_fb_re"
echo "cm_fb_im = $&cm_fb_im"
let cm_out_re = real(v(out))
let cm_out_im = imag(v(out))
echo "cm_out_re = $&cm_out_re"
echo "cm_out_im = $&cm_out_im"
let cm_vcm_re = real(v(vcm))
let cm_vcm_im = imag(v(vcm))
echo "cm_vcm_re = $&cm_vcm_re"
echo "cm_vcm_im = $&cm_vcm_im"
let cm_inp_re = real(v(xcore.inp))
let cm_inp_im = imag(v(xcore.inp))
echo "cm_inp_re = $&cm_inp_re"
echo "cm_inp_im = $&cm_inp_im"
let cm_inn_re = real(v(xcore.inn))
let cm_inn_im = imag(v(xcore.inn))
echo "cm_inn_re = $&cm_inn_re"
echo "cm_inn_im = $&cm_inn_im"
alter vsn ac = 0
alter vt ac = 0

* conductance of each pseudo-resistor in place, one input driven at a time
ac lin 1 1e-05 1e-05
let conductance_hz = real(frequency)
echo "conductance_hz = $&conductance_hz"
let gp_in_p_re = real(v(in_p))
let gp_in_p_im = imag(v(in_p))
echo "gp_in_p_re = $&gp_in_p_re"
echo "gp_in_p_im = $&gp_in_p_im"
let gp_in_n_re = real(v(in_n))
let gp_in_n_im = imag(v(in_n))
echo "gp_in_n_re = $&gp_in_n_re"
echo "gp_in_n_im = $&gp_in_n_im"
let gp_fb_re = real(v(fb))
let gp_fb_im = imag(v(fb))
echo "gp_fb_re = $&gp_fb_re"
echo "gp_fb_im = $&gp_fb_im"
let gp_out_re = real(v(out))
let gp_out_im = imag(v(out))
echo "gp_out_re = $&gp_out_re"
echo "gp_out_im = $&gp_out_im"
let gp_vcm_re = real(v(vcm))
let gp_vcm_im = imag(v(vcm))
echo "gp_vcm_re = $&gp_vcm_re"
echo "gp_vcm_im = $&gp_vcm_im"
let gp_inp_re = real(v(xcore.inp))
let gp_inp_im = imag(v(xcore.inp))
echo "gp_inp_re = $&gp_inp_re"
echo "gp_inp_im = $&gp_inp_im"
let gp_inn_re = real(v(xcore.inn))
let gp_inn_im = imag(v(xcore.inn))
echo "gp_inn_re = $&gp_inn_re"
echo "gp_inn_im = $&gp_inn_im"
alter vsp ac = 0
alter vsn ac = 1
ac lin 1 1e-05 1e-05
let gn_in_p_re = real(v(in_p))
let gn_in_p_im = imag(v(in_p))
echo "gn_in_p_re = $&gn_in_p_re"
echo "gn_in_p_im = $&gn_in_p_im"
let gn_in_n_re = real(v(in_n))
let gn_in_n_im = imag(v(in_n))
echo "gn_in_n_re = $&gn_in_n_re"
echo "gn_in_n_im = $&gn_in_n_im"
let gn_fb_re = real(v(fb))
let gn_fb_im = imag(v(fb))
echo "gn_fb_re = $&gn_fb_re"
echo "gn_fb_im = $&gn_fb_im"
let gn_out_re = real(v(out))
let gn_out_im = imag(v(out))
echo "gn_out_re = $&gn_out_re"
echo "gn_out_im = $&gn_out_im"
let gn_vcm_re = real(v(vcm))
let gn_vcm_im = imag(v(vcm))
echo "gn_vcm_re = $&gn_vcm_re"
echo "gn_vcm_im = $&gn_vcm_im"
let gn_inp_re = real(v(xcore.inp))
let gn_inp_im = imag(v(xcore.inp))
echo "gn_inp_re = $&gn_inp_re"
echo "gn_inp_im = $&gn_inp_im"
let gn_inn_re = real(v(xcore.inn))
let gn_inn_im = imag(v(xcore.inn))
echo "gn_inn_re = $&gn_inn_re"
echo "gn_inn_im = $&gn_inn_im"
.endc
.end
