* Supplies, reference and mid code for the channel benches
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VREFSRC vref_src 0 0.5
RREF vref_src vref 1k
RTRIM0 0 trim0 1k
RTRIM1 0 trim1 1k
RTRIM2 0 trim2 1k
RTRIM3 vddb trim3 1k
