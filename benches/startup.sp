Bias generator start-up after a supply ramp

* ramp the supply, hold the reference
Vsup vdd 0 pwl(0 0 {ramp} {vdd})
Vref vref_source 0 0.5
Rref vref_source vref 1k

* bias block alone, servo loop closed
Xbias vdd 0 vref iout vcm trim0 trim1 trim2 trim3 gate gate
+ en settle settle_gate cancel_gate afe_bias

* normal operation, EN high and SETTLE low
Ren vdd en 1k
Rsettle settle 0 1k

* stand in for the op-amp's M8 on the same supply
Xm8 iout iout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set mid code
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 vdd 1k

.control
save v(xbias.vr) v(vref) v(vdd)
let ramp_points = @vsup[pwl]
let ramp_end = ramp_points[2]
let stop_time = ramp_end + 300u
let max_step = ramp_end/200
if max_step > 0.2u
  let max_step = 0.2u
end
tran $&max_step $&stop_time 0 $&max_step

* compare vr with the reference at the block's pin
let error = abs(v(xbias.vr) - v(vref))/v(vref)
let final_error = error[length(error)-1]
let t_in = -1
meas tran t_in when error=0.01 cross=last
if final_error < 0.01
  if t_in > 0
    let settle_us = (t_in - ramp_end)*1e6
    if settle_us < 0
      let settle_us = 0
    end
    print settle_us
  end
end
.endc
.end
