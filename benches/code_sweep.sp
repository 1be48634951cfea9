* Op-amp supply current against trim code
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/modes_normal.sp

* trim pins through 1k from sources that the loop sets to 0 or VDDB
VTRIM0 trim_src0 0 dc 0
VTRIM1 trim_src1 0 dc 0
VTRIM2 trim_src2 0 dc 0
VTRIM3 trim_src3 0 dc 0
RTRIM0 trim_src0 trim0 1k
RTRIM1 trim_src1 trim1 1k
RTRIM2 trim_src2 trim2 1k
RTRIM3 trim_src3 trim3 1k

* electrodes, quiet
VSRCP src_p 0 dc 0
VSRCN src_n 0 dc 0
REP src_p in_p 100k
CEP src_p in_p 10n
REN src_n in_n 100k
CEN src_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
CLOAD out 0 2p

.include benches/channel_nodeset.sp

.control
* read the logic high level at code 0
op
let supply = v(vddb)
set supply_v = "$&supply"
echo "code opamp_current_ua" > current_vs_code.txt

* Set the bits before each op, because every op starts a new plot and the
* vectors of the previous one are out of reach.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = $supply_v * ($code % 2)
  let level1 = $supply_v * (floor($code / 2) % 2)
  let level2 = $supply_v * (floor($code / 4) % 2)
  let level3 = $supply_v * floor($code / 8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  op
  let current = -i(vdda) * 1e6
  echo "opamp_current_code{$code}_ua = $&current"
  echo "$code $&current" >> current_vs_code.txt
end
.endc
.end
