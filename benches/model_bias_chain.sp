* Bias chain of the model's core runs
.include benches/channel_supplies.sp
.include benches/modes_normal.sp

* mid code 8 from sources
VTRIM0 trim_source0 0 0
RTRIM0 trim_source0 trim0 1k
VTRIM1 trim_source1 0 0
RTRIM1 trim_source1 trim1 1k
VTRIM2 trim_source2 0 0
RTRIM2 trim_source2 trim2 1k
VTRIM3 trim_source3 0 {vdd}
RTRIM3 trim_source3 trim3 1k

* quiet electrodes
VSP src_p 0 0
VSN src_n 0 0
REP src_p in_p 100k noisy=0
CEP src_p in_p 10n
REN src_n in_n 100k noisy=0
CEN src_n in_n 10n

* bias block, its DAC current through an ammeter
Xbias vddb 0 vref dac_out vcm trim0 trim1 trim2 trim3 servo servo en settle settle_gate cancel_gate afe_bias
VIBIAS dac_out ibias 0
