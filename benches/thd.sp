Channel input range at 100 Hz
.include cells/afe_channel.sp

.include benches/channel_supplies.sp
.include benches/mid_code.sp
.include benches/modes_normal.sp

* electrodes, differential tone split across both inputs, amplitude set by the control loop
Vsource_p source_p 0 dc 0 sin(0 0.5m 100)
Vsource_n source_n 0 dc 0 sin(0 -0.5m 100)
Relectrode_p source_p in_p 100k
Celectrode_p source_p in_p 10n
Relectrode_n source_n in_n 100k
Celectrode_n source_n in_n 10n

XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel
XWELLS 0 mid_p vcm mid_n out well_diodes
Cload out 0 2p

.include benches/channel_nodeset.sp

.control
save v(out)
let w = 2 * pi * 100
set found = 0
set previous_mv = 0
set previous_pct = 0

* Step the differential peak amplitude, in mV
* Use a 5 us time step. At 20 us the solver adds a distortion floor near 0.01 %.
foreach amplitude_mv 0.5 1 2 3 4 4.5 5 5.5 6 6.5 7 8 10 12 15 20
  let half_v = $amplitude_mv * 0.5e-3
  let minus_half_v = -half_v
  alter @vsource_p[sin] = [ 0 $&half_v 100 ]
  alter @vsource_n[sin] = [ 0 $&minus_half_v 100 ]
  tran 5u 50m

  * Project the output on harmonics 1 to 10 over the last three periods
  let harmonic = 1
  let failed = 0
  let power = 0
  while harmonic <= 10
    let out_sin = v(out) * sin(harmonic * w * time)
    let out_cos = v(out) * cos(harmonic * w * time)
    let harmonic_sin = 1e30
    let harmonic_cos = 1e30
    meas tran harmonic_sin integ out_sin from=20m to=50m
    meas tran harmonic_cos integ out_cos from=20m to=50m
    if harmonic_sin > 1e29
      let failed = 1
    end
    if harmonic_cos > 1e29
      let failed = 1
    end
    let harmonic_power = harmonic_sin^2 + harmonic_cos^2
    if harmonic = 1
      let fundamental = harmonic_power
    else
      let power = power + harmonic_power
    end
    let harmonic = harmonic + 1
  end
  if failed = 1
    echo "amplitude $amplitude_mv mV: a projection failed, stopping"
    break
  end
  let thd_pct = 100 * sqrt(power / fundamental)
  let out_peak_mv = 1e3 * sqrt(fundamental) * 2 / 30m
  echo "amplitude $amplitude_mv mV: output $&out_peak_mv mV peak, THD $&thd_pct %"

  * Keep the fixed-amplitude figures
  if $amplitude_mv = 1
    let thd_at_1mv_pct = thd_pct
    print thd_at_1mv_pct
  end
  if $amplitude_mv = 10
    let thd_at_10mv_pct = thd_pct
    print thd_at_10mv_pct
  end

  * Interpolate the first crossing of 1 %, log against log
  if $found = 0
    if thd_pct >= 1
      if $previous_mv > 0
        let slope = log10($amplitude_mv / $previous_mv) / log10(thd_pct / $previous_pct)
        let thd_1pct_input_mv = $previous_mv * 10^(-slope * log10($previous_pct))
        print thd_1pct_input_mv
      end
      set found = 1
    end
  end
  set previous_mv = $amplitude_mv
  set previous_pct = $&thd_pct

  * Stop once every figure is in
  if $found = 1
    if $amplitude_mv >= 10
      break
    end
  end
end
.endc
.end
