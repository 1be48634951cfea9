* Model bench, channel supply currents over trim codes
.include cells/afe_channel.sp
.include benches/channel_supplies.sp
.include benches/modes_normal.sp

* trim sources, set by the control block
VTRIM0 trim_source0 0 0
RTRIM0 trim_source0 trim0 1k
VTRIM1 trim_source1 0 0
RTRIM1 trim_source1 trim1 1k
VTRIM2 trim_source2 0 0
RTRIM2 trim_source2 trim2 1k
VTRIM3 trim_source3 0 {vdd}
RTRIM3 trim_source3 trim3 1k

* electrodes at rest
VSP src_p 0 0
VSN src_n 0 0
REP src_p in_p 100k
CEP src_p in_p 10n
REN src_n in_n 100k
CEN src_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
CLOAD out 0 2p

.include benches/channel_nodeset.sp

.control
* benches/model.py sets model_codes and model_supply, and model_gmin and model_confirm
* when it wants them. The trim bits are driven from model_supply as written rather than
* from @vddb[dc], which {vdd} leaves one bit off and which moves the op points at reltol 3e-3.
if $?model_gmin
  option gmin = $model_gmin
end
let supply = $model_supply

* operating point at each code
foreach code $model_codes
  alter vtrim0 dc = supply * ($code % 2)
  alter vtrim1 dc = supply * (floor($code / 2) % 2)
  alter vtrim2 dc = supply * (floor($code / 4) % 2)
  alter vtrim3 dc = supply * (floor($code / 8) % 2)
  op
  let ia = -i(vdda)
  let ib = -i(vddb)
  let out_dc = v(out)
  echo "ia_c{$code} = $&ia"
  echo "ib_c{$code} = $&ib"
  echo "out_c{$code} = $&out_dc"
end

* confirm mid code with a short transient
if $?model_confirm
  alter vtrim0 dc = 0
  alter vtrim1 dc = 0
  alter vtrim2 dc = 0
  alter vtrim3 dc = supply
  tran 1u 200u
  meas tran ia_tran_avg avg i(vdda) from=100u to=200u
  let ia_tran = -ia_tran_avg
  echo "ia_tran = $&ia_tran"
end
.endc
.end
