// Elkwood-AFE channel, real-number model
`timescale 1ns / 1ps

module afe_channel #(
  parameter real STEP_S       = 10e-6,
  parameter bit  NOISE_ON     = 1'b1,
  parameter int  NOISE_SEED   = 1,
  parameter real POWER_DOWN_A = 20e-9
) (
  input  real  VDDA,
  input  real  VDDB,
  input  real  VSS,
  input  real  VREF,
  input  real  IN_P,
  input  real  IN_N,
  output real  OUT,
  output real  VCM,
  input  logic TRIM0,
  input  logic TRIM1,
  input  logic TRIM2,
  input  logic TRIM3,
  input  logic SETTLE,
  input  logic EN
);
  import trim_pkg::*;
  import afe_corner_pkg::*;

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real SUPPLY_MIN_V = 1.5;
  localparam real SWING_LOW_V = 0.12;
  localparam real SWING_HEADROOM_V = 0.2;
  localparam int  FLICKER_SECTIONS = 13;

  // Die conditions, set by a testbench
  real temperature_c = TRIM_TEMP_C;
  real process_scale = 1.0;
  real segment_error [4] = '{0.0, 0.0, 0.0, 0.0};
  real vdda_leak_a = 0.0;
  real vdda_leak_doubling_c = 0.0;

  // Supply currents into VDDA and VDDB, A
  real i_vdda = 0.0;
  real i_vddb = 0.0;

  // Closed-loop figures from the node equations
  real gain_100hz;
  real gain_mid;
  real f_lower_hz;
  real f_upper_hz;
  real noise_gain;
  real input_noise_uv;

  // Complex helpers
  task automatic complex_multiply(input real ar, ai, br, bi, output real rr, ri);
    rr = ar * br - ai * bi;
    ri = ar * bi + ai * br;
  endtask

  task automatic complex_divide(input real ar, ai, br, bi, output real rr, ri);
    real magnitude;
    magnitude = br * br + bi * bi;
    rr = (ar * br + ai * bi) / magnitude;
    ri = (ai * br - ar * bi) / magnitude;
  endtask

  // Op-amp open loop, A0 / ((1 + s/w1)(1 + s/w2))
  task automatic open_loop(input real frequency, output real ar, ai);
    real dr, di;
    complex_multiply(1.0, frequency / POLE_1_HZ, 1.0, frequency / POLE_2_HZ, dr, di);
    complex_divide(A0, 0.0, dr, di, ar, ai);
  endtask

  // Closed loop for a differential input split evenly across IN_P and IN_N. C_PAIR_F joins
  // the two gates, and each node's total C_NODE includes it.
  //   (G_P + s C_NODE_P) inp - s C_PAIR inn = s (C_IN_P in_p + C_CROSS_P in_n + C_FB_P out)
  //   (G_N + s C_NODE_N) inn - s C_PAIR inp = s (C_IN_N in_n + C_CROSS_N in_p)
  //                                           + (G_N + s C_FB_N) out
  //   out = A (inp - inn)
  // With inp - inn = a + b out, out = A a / (1 - A b), and the op-amp's own input noise
  // reaches out through A / (1 - A b).
  task automatic closed_loop(input real frequency, output real hr, hi, output real nr, ni);
    real w, ar, ai;
    real ypr, ypi, ynr, yni, ycr, yci;
    real jpr, jpi, jnr, jni, kpr, kpi, knr, kni;
    real dr, di, er, ei, fr, fi, ur, ui, vr, vi;
    real tr, ti, numr, numi, nr2, ni2;
    w = 2.0 * PI * frequency;
    open_loop(frequency, ar, ai);

    // Node admittances and drives
    ypr = G_P_S;  ypi = w * C_NODE_P_F;
    ynr = G_N_S;  yni = w * C_NODE_N_F;
    ycr = 0.0;    yci = w * C_PAIR_F;
    jpr = 0.0;    jpi = w * 0.5 * (C_IN_P_F - C_CROSS_P_F);
    jnr = 0.0;    jni = w * 0.5 * (C_CROSS_N_F - C_IN_N_F);
    kpr = 0.0;    kpi = w * C_FB_P_F;
    knr = G_N_S;  kni = w * C_FB_N_F;

    // Determinant Yp Yn - Yc^2
    complex_multiply(ypr, ypi, ynr, yni, dr, di);
    complex_multiply(ycr, yci, ycr, yci, tr, ti);
    dr = dr - tr;
    di = di - ti;

    // a = ((Yn - Yc) Jp - (Yp - Yc) Jn) / D
    complex_multiply(ynr - ycr, yni - yci, jpr, jpi, ur, ui);
    complex_multiply(ypr - ycr, ypi - yci, jnr, jni, vr, vi);
    complex_divide(ur - vr, ui - vi, dr, di, er, ei);

    // b = ((Yn - Yc) Kp - (Yp - Yc) Kn) / D
    complex_multiply(ynr - ycr, yni - yci, kpr, kpi, ur, ui);
    complex_multiply(ypr - ycr, ypi - yci, knr, kni, vr, vi);
    complex_divide(ur - vr, ui - vi, dr, di, fr, fi);

    // Noise transfer A / (1 - A b), then the signal transfer
    complex_multiply(ar, ai, fr, fi, tr, ti);
    complex_divide(ar, ai, 1.0 - tr, -ti, nr, ni);
    complex_multiply(nr, ni, er, ei, hr, hi);
  endtask

  task automatic gain_at(input real frequency, output real gain);
    real hr, hi, nr, ni;
    closed_loop(frequency, hr, hi, nr, ni);
    gain = $sqrt(hr * hr + hi * hi);
  endtask

  task automatic noise_gain_at(input real frequency, output real gain);
    real hr, hi, nr, ni;
    closed_loop(frequency, hr, hi, nr, ni);
    gain = $sqrt((nr * nr + ni * ni) / (hr * hr + hi * hi));
  endtask

  // Find where the gain crosses a level between two frequencies, on a log scale
  task automatic crossing(input real low_hz, input real high_hz, input real level,
                          output real frequency);
    real mid_hz, gain;
    bit  low_above;
    gain_at(low_hz, gain);
    low_above = gain > level;
    for (int step = 0; step < 60; step++) begin
      mid_hz = $sqrt(low_hz * high_hz);
      gain_at(mid_hz, gain);
      if ((gain > level) == low_above) low_hz = mid_hz;
      else high_hz = mid_hz;
    end
    frequency = $sqrt(low_hz * high_hz);
  endtask

  // Input-referred noise density, V^2/Hz: op-amp noise through the noise gain, and the
  // pseudo-resistors' 4kTG current on each input capacitor
  function automatic real pseudo_res_density(input real frequency);
    real w;
    w = 2.0 * PI * frequency;
    return 4.0 * BOLTZMANN * (TEMP_C + 273.15) * (G_P_S / (w * C_IN_P_F) ** 2
                                                  + G_N_S / (w * C_IN_N_F) ** 2);
  endfunction

  function automatic real input_noise_density(input real frequency);
    return noise_gain ** 2 * (NOISE_WHITE_V2_HZ + NOISE_FLICKER_V2 / frequency)
           + pseudo_res_density(frequency);
  endfunction

  // Integrate the density between two frequencies
  function automatic real integrated_noise_v(input real low_hz, input real high_hz);
    real kt;
    kt = BOLTZMANN * (TEMP_C + 273.15);
    return $sqrt(noise_gain ** 2 * (NOISE_WHITE_V2_HZ * (high_hz - low_hz)
                                    + NOISE_FLICKER_V2 * $ln(high_hz / low_hz))
                 + kt / PI ** 2 * (G_P_S / C_IN_P_F ** 2 + G_N_S / C_IN_N_F ** 2)
                   * (1.0 / low_hz - 1.0 / high_hz));
  endfunction

  // Supply current of the die, uA, between the table's temperatures and supplies
  function automatic real grid_ua(input int rail, input int code_index,
                                  input real temp, input real vdd);
    int  ti, vi;
    real ft, fv, low, high;
    ti = (temp < TABLE_TEMP_MID) ? 0 : 1;
    vi = (vdd < TABLE_VDD_MID) ? 0 : 1;
    ft = (ti == 0) ? (temp - TABLE_TEMP_LOW) / (TABLE_TEMP_MID - TABLE_TEMP_LOW)
                   : (temp - TABLE_TEMP_MID) / (TABLE_TEMP_HIGH - TABLE_TEMP_MID);
    fv = (vi == 0) ? (vdd - TABLE_VDD_LOW) / (TABLE_VDD_MID - TABLE_VDD_LOW)
                   : (vdd - TABLE_VDD_MID) / (TABLE_VDD_HIGH - TABLE_VDD_MID);
    low  = table_ua(rail, code_index, ti, vi) * (1.0 - fv)
           + table_ua(rail, code_index, ti, vi + 1) * fv;
    high = table_ua(rail, code_index, ti + 1, vi) * (1.0 - fv)
           + table_ua(rail, code_index, ti + 1, vi + 1) * fv;
    return low * (1.0 - ft) + high * ft;
  endfunction

  // Always-on units plus each switched segment, with the die's own errors
  function automatic real supply_ua(input int rail, input int code, input real temp,
                                    input real vdd);
    real base, total;
    base = grid_ua(rail, 0, temp, vdd);
    total = base;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (code[bit_index])
        total += (grid_ua(rail, bit_index + 1, temp, vdd) - base)
                 * (1.0 + segment_error[bit_index]);
    return process_scale * total;
  endfunction

  // A leak on VDDA, given at the trim point. A junction leak doubles every few degrees,
  // and a doubling interval of zero holds it constant.
  function automatic real leak_a(input real temp);
    if (vdda_leak_doubling_c > 0.0)
      return vdda_leak_a * 2.0 ** ((temp - TRIM_TEMP_C) / vdda_leak_doubling_c);
    return vdda_leak_a;
  endfunction

  // Noise generator state
  int  seed = NOISE_SEED;
  real flicker_corner_hz [FLICKER_SECTIONS];
  real flicker_state [FLICKER_SECTIONS];
  real flicker_sigma;
  real pseudo_res_state = 0.0;
  real pseudo_res_sigma;
  real white_sigma;
  localparam real PSEUDO_RES_CORNER_HZ = 0.01;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Filter state
  real vin_last = 0.0;
  real highpass = 0.0;
  real lowpass = 0.0;
  real omega_lower, omega_upper, bilinear_k;

  initial begin : setup
    real spread, gain;
    // Closed-loop figures
    gain_at(100.0, gain_100hz);
    gain_mid = 0.0;
    for (int point = 0; point <= 130; point++) begin
      gain_at(10.0 ** (-6.0 + point * 0.1), gain);
      if (gain > gain_mid) gain_mid = gain;
    end
    crossing(1e-7, 100.0, gain_100hz / 10.0 ** (3.0 / 20.0), f_lower_hz);
    crossing(100.0, 1e8, gain_100hz / 10.0 ** (3.0 / 20.0), f_upper_hz);
    noise_gain_at(100.0, noise_gain);
    input_noise_uv = 1e6 * integrated_noise_v(1.0, 1000.0);

    // Prewarped bilinear poles
    bilinear_k = 2.0 / STEP_S;
    omega_lower = bilinear_k * $tan(PI * f_lower_hz * STEP_S);
    omega_upper = bilinear_k * $tan(PI * f_upper_hz * STEP_S);

    // Noise sections. Each flicker section is a one-pole low-pass of equal variance, half a
    // decade apart from 10 mHz, scaled so that their sum is K/f at 10 Hz.
    spread = 0.0;
    for (int section = 0; section < FLICKER_SECTIONS; section++) begin
      flicker_corner_hz[section] = 0.01 * 10.0 ** (section / 2.0);
      flicker_state[section] = 0.0;
      spread += (10.0 / flicker_corner_hz[section])
                / (1.0 + (10.0 / flicker_corner_hz[section]) ** 2);
    end
    flicker_sigma = $sqrt(noise_gain ** 2 * NOISE_FLICKER_V2 / spread * PI / 2.0);
    white_sigma = $sqrt(noise_gain ** 2 * NOISE_WHITE_V2_HZ / (2.0 * STEP_S));
    pseudo_res_sigma = $sqrt(pseudo_res_density(1.0) / PSEUDO_RES_CORNER_HZ ** 2
                             * PI * PSEUDO_RES_CORNER_HZ / 2.0);
  end

  // Input-referred noise sample, V
  function automatic real noise_sample();
    real a, total;
    total = white_sigma * gaussian();
    for (int section = 0; section < FLICKER_SECTIONS; section++) begin
      a = $exp(-2.0 * PI * flicker_corner_hz[section] * STEP_S);
      flicker_state[section] = a * flicker_state[section]
                               + $sqrt(1.0 - a * a) * flicker_sigma * gaussian();
      total += flicker_state[section];
    end
    a = $exp(-2.0 * PI * PSEUDO_RES_CORNER_HZ * STEP_S);
    pseudo_res_state = a * pseudo_res_state + $sqrt(1.0 - a * a) * pseudo_res_sigma * gaussian();
    return total + pseudo_res_state;
  endfunction

  // Time step: band-pass the differential input, then clip to the output swing
  logic [3:0] code;
  bit  powered;
  bit  running = 1'b0;
  real vin, next_highpass, next_lowpass, swing_high;

  assign code = {TRIM3, TRIM2, TRIM1, TRIM0};

  always #(STEP_S * 1e9) begin
    powered = (VDDA - VSS >= SUPPLY_MIN_V) && (VDDB - VSS >= SUPPLY_MIN_V);
    if ($isunknown(code) && powered)
      $error("trim pins unknown: %b", code);
    if ($isunknown({SETTLE, EN}) && powered)
      $error("SETTLE or EN unknown: %b %b", SETTLE, EN);
    if (!powered || $isunknown(code)) begin
      OUT = VSS;
      VCM = VSS;
      i_vdda = leak_a(temperature_c);
      i_vddb = 0.0;
      running = 1'b0;
    end else if (EN !== 1'b1) begin
      // Power-down holds OUT and VCM at VSS and draws POWER_DOWN_A, half from each supply.
      // A leak on VDDA is the die's own and stays.
      OUT = VSS;
      VCM = VSS;
      i_vdda = 0.5 * POWER_DOWN_A + leak_a(temperature_c);
      i_vddb = 0.5 * POWER_DOWN_A;
      running = 1'b0;
    end else begin
      vin = IN_P - IN_N + (NOISE_ON ? noise_sample() : 0.0);

      // Start from rest after power-up or EN, and hold the input nodes at rest while
      // SETTLE is high, so the present input is the DC level and OUT returns to VCM
      if (!running) lowpass = 0.0;
      if (!running || SETTLE !== 1'b0) begin
        vin_last = vin;
        highpass = 0.0;
      end
      running = 1'b1;

      next_highpass = (bilinear_k * (vin - vin_last) - (omega_lower - bilinear_k) * highpass)
                      / (bilinear_k + omega_lower);
      next_lowpass = (omega_upper * (next_highpass + highpass)
                      - (omega_upper - bilinear_k) * lowpass) / (bilinear_k + omega_upper);
      vin_last = vin;
      highpass = next_highpass;
      lowpass = next_lowpass;

      VCM = VSS + VCM_OVER_VREF * (VREF - VSS);
      swing_high = VDDA - SWING_HEADROOM_V;
      OUT = VCM + gain_mid * lowpass;
      if (OUT > swing_high) OUT = swing_high;
      if (OUT < VSS + SWING_LOW_V) OUT = VSS + SWING_LOW_V;

      i_vdda = 1e-6 * supply_ua(0, code, temperature_c, VDDA - VSS) + leak_a(temperature_c);
      i_vddb = 1e-6 * supply_ua(1, code, temperature_c, VDDB - VSS);
    end
  end

endmodule
