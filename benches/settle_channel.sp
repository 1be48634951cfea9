* Channel through a settle pulse after a 300 mV electrode step
.include cells/afe_channel.sp
.include benches/mid_code.sp

* Power up from 0 V on a 10 us supply ramp with EN high, as the host does, and settle the
* inputs with a first 2 ms pulse. That sets OUT's reference without a DC solution, which
* the settle switches make fragile at the TOhm nodes when cold.
VDDA vdda 0 pwl(0 0 10u {vdd})
VDDB vddb 0 pwl(0 0 10u {vdd})
VREFSRC vref_src 0 0.5
RREF vref_src vref 1k
RMODE_EN vddb en 1k

* SETTLE high for 2 ms from power-up, then for 1 ms from the step at 3 ms, 1 us edges
VSETTLE settle_source 0 pwl(0 0 10u {vdd} 2m {vdd} 2.001m 0 3m 0 3.001m {vdd} 4m {vdd} 4.001m 0)
RMODE_SETTLE settle_source settle 1k

* 300 mV step on IN_P at 3 ms with a 1 us edge, rising first
Vsource_p source_p 0 pwl(0 0 3m 0 3.001m 0.3)
Relectrode_p source_p in_p 100k
Celectrode_p source_p in_p 10n
Relectrode_n 0 in_n 100k
Celectrode_n 0 in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
Cload out 0 2p

