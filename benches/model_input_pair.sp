* Model bench, the input pair's capacitance in the closed core
.include benches/model_bias_chain.sp

Xcore vdda 0 in_p in_n vcm ibias out out mid_p mid_n en settle_gate cancel_gate afe_core
Xwells 0 mid_p vcm mid_n out well_diodes
CLOAD out 0 2p

* The loop answers a test current between the pair's drains with a differential step at
* the gates, so the capacitance between the gates shows at its true level. The op-amp's
* input noise is read here rather than in the open loop, where OUT swings so far that its
* fF couplings back onto the gates close a second loop below about 30 Hz.
IPAIR xcore.o1 xcore.mir dc 0 ac 1n

.nodeset v(xcore.inp)=0.35 v(xcore.inn)=0.35 v(out)=0.35
+ v(mid_p)=0.35 v(mid_n)=0.35 v(xbias.vr)=0.5 v(vcm)=0.35
+ v(ibias)={vdd-1.05} v(xcore.tail)=1.35 v(xcore.o1)=0.65 v(xcore.mir)=0.65

.control
op

* node voltages under the test current, fb being out
ac lin 1 100 100
let pair_in_p_re = real(v(in_p))
let pair_in_p_im = imag(v(in_p))
echo "pair_in_p_re = $&pair_in_p_re"
echo "pair_in_p_im = $&pair_in_p_im"
let pair_in_n_re = real(v(in_n))
let pair_in_n_im = imag(v(in_n))
echo "pair_in_n_re = $&pair_in_n_re"
echo "pair_in_n_im = $&pair_in_n_im"
let pair_fb_re = real(v(out))
let pair_fb_im = imag(v(out))
echo "pair_fb_re = $&pair_fb_re"
echo "pair_fb_im = $&pair_fb_im"
let pair_out_re = real(v(out))
let pair_out_im = imag(v(out))
echo "pair_out_re = $&pair_out_re"
echo "pair_out_im = $&pair_out_im"
let pair_vcm_re = real(v(vcm))
let pair_vcm_im = imag(v(vcm))
echo "pair_vcm_re = $&pair_vcm_re"
echo "pair_vcm_im = $&pair_vcm_im"
let pair_inp_re = real(v(xcore.inp))
let pair_inp_im = imag(v(xcore.inp))
echo "pair_inp_re = $&pair_inp_re"
echo "pair_inp_im = $&pair_inp_im"
let pair_inn_re = real(v(xcore.inn))
let pair_inn_im = imag(v(xcore.inn))
echo "pair_inn_re = $&pair_inn_re"
echo "pair_inn_im = $&pair_inn_im"

* feedback factor at the noise frequencies
ac dec 10 1 1000
let feedback = (v(xcore.inp) - v(xcore.inn)) / v(out)
let b_re = real(feedback)
let b_im = imag(feedback)
wrdata feedback.txt b_re b_im

* output noise, sparse solver because KLU breaks .noise
alter ipair ac = 0
alter vsp ac = 1
option sparse
noise v(out) vsp dec 10 1 1000
setplot previous
wrdata output_noise.txt onoise_spectrum
.endc
.end
