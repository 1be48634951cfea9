* Supplies and reference for the channel benches
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VREFSRC vref_src 0 0.5
RREF vref_src vref 1k
