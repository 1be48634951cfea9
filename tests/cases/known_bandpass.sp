Band-pass with a known gain and corners for the ac bench
* Gain 50 from the differential input, a first-order high-pass at HP_HZ and a
* first-order low-pass at 10 kHz, wrapped so that the bench's probed nodes exist.
VSRCP src_p 0 dc 0 ac 0.5
VSRCN src_n 0 dc 0 ac 0.5 180
VDDA vdda 0 1.8
Vcm vcm 0 0.35

.subckt amp vdda tail
Rtail vdda tail 1k
Rground tail 0 1k
.ends amp
.subckt core vdda src_p src_n out
Xamp vdda tail amp
Ein inp 0 src_p 0 1
Ein2 inn 0 src_n 0 1
E1 x 0 src_p src_n 50
Chp x y {1/(2*3.141592653589793*1e6*HP_HZ)}
Rhp y 0 1e6
E2 z 0 y 0 1
Rlp z out 1e3
Clp out 0 {1/(2*3.141592653589793*1e3*1e4)}
.ends core
.subckt dut vdda src_p src_n out
Xcore vdda src_p src_n out core
.ends dut
XDUT vdda src_p src_n out dut
