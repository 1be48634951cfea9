Trim DAC segment currents and their mismatch

* supply and reference
VDD vdd 0 {vdd}
VREF vref 0 0.5

* bias block alone, its DAC fed by its own 0.5 uA leg
XBIAS vdd 0 vref iout vcm trim0 trim1 trim2 trim3 gate gate
+ en settle settle_gate cancel_gate afe_bias

* normal operation, EN high and SETTLE low
Ren vdd en 1k
Rsettle settle 0 1k

* output into a copy of the op-amp bias diode, with an ammeter
VOUT idiode iout 0
XLOAD idiode idiode vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* trim pins through 1k from sources that the control block sets
VTRIM0 trim_src0 0 dc 0
VTRIM1 trim_src1 0 dc 0
VTRIM2 trim_src2 0 dc 0
VTRIM3 trim_src3 0 dc 0
RTRIM0 trim_src0 trim0 1k
RTRIM1 trim_src1 trim1 1k
RTRIM2 trim_src2 trim2 1k
RTRIM3 trim_src3 trim3 1k

.nodeset v(xbias.vr)=0.5

.control
* base current at code 0
op
let supply = v(vdd)
set supply_v = "$&supply"
let base = i(vout) * 1e6
set base_ua = "$&base"
echo "dac_base_ua = $&base"

* Each op starts a new plot, so each result is kept in a string.
foreach bit 0 1 2 3
  alter vtrim{$bit} dc = $supply_v
  op
  let current = i(vout) * 1e6
  let units = 2 ^ $bit
  let segment = current - $base_ua
  let error = segment * 24 / (units * $base_ua) - 1
  echo "dac_seg{$bit}_ua = $&segment"
  echo "dac_seg{$bit}_error = $&error"
  alter vtrim{$bit} dc = 0
end

* full scale, all four segments on
alter vtrim0 dc = $supply_v
alter vtrim1 dc = $supply_v
alter vtrim2 dc = $supply_v
alter vtrim3 dc = $supply_v
op
let full = i(vout) * 1e6
echo "dac_full_ua = $&full"
.endc
.end
