* Stand-in channel for the currents deck's control block
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VTRIM0 trim_source0 0 0
VTRIM1 trim_source1 0 0
VTRIM2 trim_source2 0 0
VTRIM3 trim_source3 0 {vdd}
RTRIM0 trim_source0 0 1meg
RTRIM1 trim_source1 0 1meg
RTRIM2 trim_source2 0 1meg
RTRIM3 trim_source3 0 1meg

* 10 uA on VDDA and 1 uA more a code step at 1.8 V, 2 uA on VDDB, OUT at 0.35 V
BA vdda 0 i = 10u + 1u * (v(trim_source0) + 2 * v(trim_source1) + 4 * v(trim_source2) + 8 * v(trim_source3)) / 1.8
BB vddb 0 i = 2u
VOUT out 0 0.35
