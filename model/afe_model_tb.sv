// Model bench: trim, corner currents and the 100 Hz tone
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

  real vdda, vddb, vss, vref, in_p, in_n, out, vcm;
  logic [3:0] trim;

  afe_channel #(.STEP_S(STEP_S), .NOISE_ON(1'b0)) dut (
    .VDDA(vdda), .VDDB(vddb), .VSS(vss), .VREF(vref), .IN_P(in_p), .IN_N(in_n),
    .OUT(out), .VCM(vcm), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3])
  );

  trim_tester tester (.supply_current_a(dut.i_vdda), .trim(trim));

  real corner_temp_c, corner_vdd_v;
  real i_mid_ua, i_trimmed_ua;
  real out_sin, out_cos, in_sin, in_cos, phase, gain_db;
  int  code;
  bit  clamped, pass;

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
    $finish;
  end
endmodule
