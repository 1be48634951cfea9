// Model bench: trim, corner currents, the 100 Hz tone, SETTLE and EN
`timescale 1ns / 1ps

module afe_model_tb;
  import trim_pkg::*;
  import afe_corner_pkg::*;

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = 10e-6;
  localparam real TONE_HZ = 100.0;
  localparam real TONE_V = 1e-3;
  localparam int  SETTLE_STEPS = 20000;
  localparam int  MEASURE_STEPS = 10000;

  // Pin tests: a 2 mV input step held for 10 ms, and a 1 ms SETTLE pulse
  localparam int  PIN_WAIT_STEPS = 10;
  localparam real STEP_INPUT_V = 2e-3;
  localparam int  HOLD_STEPS = 1000;
  localparam int  PULSE_STEPS = 100;
  localparam real SETTLED_TOLERANCE_V = 1e-3;

  real vdda, vddb, vss, vref, in_p, in_n, out, vcm;
  logic [3:0] trim;
  logic enable, settle;

  afe_channel #(.STEP_S(STEP_S), .NOISE_ON(1'b0)) dut (
    .VDDA(vdda), .VDDB(vddb), .VSS(vss), .VREF(vref), .IN_P(in_p), .IN_N(in_n),
    .OUT(out), .VCM(vcm), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]),
    .SETTLE(settle), .EN(enable)
  );

  trim_tester tester (.supply_current_a(dut.i_vdda), .trim(trim), .enable(enable),
                      .settle(settle));

  real corner_temp_c, corner_vdd_v;
  real i_mid_ua, i_trimmed_ua;
  real out_sin, out_cos, in_sin, in_cos, phase, gain_db;
  int  code;
  bit  clamped, pass;
  real enabled_a, power_down_a, restore_pct, held_v, settled_v;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    if (!$value$plusargs("temp_c=%f", corner_temp_c) || !$value$plusargs("vdd_v=%f", corner_vdd_v)) begin
      $display("error: give +temp_c=<C> and +vdd_v=<V>");
      $fatal(1);
    end

    // Power up at the trim point
    vss = 0.0;
    vref = 0.5;
    in_p = 0.0;
    in_n = 0.0;
    vdda = TRIM_VDD_V;
    vddb = TRIM_VDD_V;
    dut.temperature_c = TRIM_TEMP_C;
    $display("model: trimming at %.1f C and %.2f V", TRIM_TEMP_C, TRIM_VDD_V);

    // Trim as the tester does
    tester.run_trim(code, i_mid_ua, i_trimmed_ua, clamped, pass);
    $display("model: mid-code %.4f uA, code %0d, verify %.4f uA, pass %0d", i_mid_ua, code,
             i_trimmed_ua, pass);

    // Hold the code at the corner
    vdda = corner_vdd_v;
    vddb = corner_vdd_v;
    dut.temperature_c = corner_temp_c;
    #(1e6);
    $display("model_code = %0d", code);
    $display("model_trim_pass = %0d", pass);
    $display("model_opamp_current_ua = %.6f", dut.i_vdda * 1e6);
    $display("model_total_current_ua = %.6f", (dut.i_vdda + dut.i_vddb) * 1e6);

    // Read the current where the model interpolates between its table points
    for (int point = 0; point < CHECK_POINTS; point++)
      for (int index = 0; index < CHECK_CODES; index++) begin
        vdda = check_vdd_v(point);
        vddb = vdda;
        dut.temperature_c = check_temp_c(point);
        tester.measure_at(check_code(index), i_mid_ua);
        $display("model_check_%0d_%0d_ua = %.6f", point, index, i_mid_ua);
      end
    vdda = corner_vdd_v;
    vddb = corner_vdd_v;
    dut.temperature_c = corner_temp_c;

    // Apply the tone at mid code, as the gain row is untrimmed
    tester.measure_at(TRIM_MID_CODE, i_mid_ua);
    out_sin = 0.0;
    out_cos = 0.0;
    in_sin = 0.0;
    in_cos = 0.0;
    #(STEP_S * 0.5e9);
    for (int step = 0; step < SETTLE_STEPS + MEASURE_STEPS; step++) begin
      phase = 2.0 * PI * TONE_HZ * step * STEP_S;
      in_p = 0.5 * TONE_V * $sin(phase);
      in_n = -0.5 * TONE_V * $sin(phase);
      #(STEP_S * 1e9);
      if (step >= SETTLE_STEPS) begin
        out_sin += (out - vcm) * $sin(phase);
        out_cos += (out - vcm) * $cos(phase);
        in_sin += (in_p - in_n) * $sin(phase);
        in_cos += (in_p - in_n) * $cos(phase);
      end
    end
    gain_db = 20.0 * $log10($sqrt(out_sin ** 2 + out_cos ** 2) / $sqrt(in_sin ** 2 + in_cos ** 2));

    $display("model_gain_db = %.6f", gain_db);
    $display("model_equation_gain_db = %.6f", 20.0 * $log10(dut.gain_100hz));
    $display("model_f_lower_hz = %.6g", dut.f_lower_hz);
    $display("model_f_upper_hz = %.6g", dut.f_upper_hz);
    $display("model_noise_gain = %.6f", dut.noise_gain);
    $display("model_noise_uv = %.6f", dut.input_noise_uv);

    // Input step: OUT stays off VCM for ten pulse widths without SETTLE
    $display("model: SETTLE and EN at the corner, mid code");
    in_p = 0.5 * STEP_INPUT_V;
    in_n = -0.5 * STEP_INPUT_V;
    #(STEP_S * 1e9 * HOLD_STEPS);
    held_v = out - vcm;
    $display("settle_held_offset_mv = %.6f", held_v * 1e3);
    if (held_v < 0.5 * dut.gain_mid * STEP_INPUT_V)
      $fatal(1, "OUT is only %.4g V off VCM %0d steps after a %.4g V input step", held_v,
             HOLD_STEPS, STEP_INPUT_V);

    // SETTLE pulse: OUT back at VCM, and still there after the release
    tester.settle = 1'b1;
    #(STEP_S * 1e9 * PULSE_STEPS);
    tester.settle = 1'b0;
    #(STEP_S * 1e9 * HOLD_STEPS);
    settled_v = out - vcm;
    $display("settle_offset_mv = %.6f", settled_v * 1e3);
    if (magnitude(settled_v) > SETTLED_TOLERANCE_V)
      $fatal(1, "OUT is %.4g V off VCM after the SETTLE pulse, over %.4g V", settled_v,
             SETTLED_TOLERANCE_V);

    // Input back to zero, leaving OUT off VCM, then EN low: power-down currents, OUT
    // and VCM at VSS
    in_p = 0.0;
    in_n = 0.0;
    #(STEP_S * 1e9 * PIN_WAIT_STEPS);
    enabled_a = dut.i_vdda + dut.i_vddb;
    tester.enable = 1'b0;
    #(STEP_S * 1e9 * PIN_WAIT_STEPS);
    power_down_a = dut.i_vdda + dut.i_vddb;
    $display("en_low_current_na = %.6f", power_down_a * 1e9);
    $display("en_low_out_v = %.6f", out - vss);
    $display("en_low_vcm_v = %.6f", vcm - vss);
    if (magnitude(power_down_a - dut.POWER_DOWN_A) > 1e-3 * dut.POWER_DOWN_A
        || magnitude(out - vss) > 1e-6 || magnitude(vcm - vss) > 1e-6)
      $fatal(1, "EN low draws %.4g A with OUT at %.4g V and VCM at %.4g V", power_down_a,
             out, vcm);

    // EN high again: the same currents, and OUT at VCM because the state starts from rest
    tester.enable = 1'b1;
    #(STEP_S * 1e9 * PIN_WAIT_STEPS);
    restore_pct = 100.0 * (dut.i_vdda + dut.i_vddb - enabled_a) / enabled_a;
    $display("en_restore_error_pct = %.6f", restore_pct);
    $display("en_restore_offset_mv = %.6f", (out - vcm) * 1e3);
    if (magnitude(restore_pct) > 1e-6 || magnitude(out - vcm) > SETTLED_TOLERANCE_V)
      $fatal(1, "EN high again draws %.6f%% more, with OUT %.4g V off VCM", restore_pct,
             out - vcm);
    $finish;
  end
endmodule
