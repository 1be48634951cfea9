// Production tester, trim procedure
`timescale 1ns / 1ps

module trim_tester (
  input  real        supply_current_a,
  output logic [3:0] trim,
  output logic       enable,
  output logic       settle
);
  import trim_pkg::*;

  // Set a code, wait for I(VDDA) to settle, then measure it
  task automatic measure_at(input int code, output real current_ua);
    enable = 1'b1;
    settle = 1'b0;
    trim = code[3:0];
    #(TRIM_SETTLE_US * 1e3);
    #(TRIM_MEASURE_US * 1e3);
    current_ua = supply_current_a * 1e6;
  endtask

  // Wait for the bias after power-up, measure at mid code, compute the code, set it and
  // verify. The die must sit at the trim point (TRIM_TEMP_C, TRIM_VDD_V) from power-up on,
  // with EN high and SETTLE low.
  task automatic run_trim(output int code, output real i_mid_ua, output real i_trimmed_ua,
                          output bit clamped, output bit pass);
    enable = 1'b1;
    settle = 1'b0;
    trim = TRIM_MID_CODE;
    #(TRIM_POWER_UP_US * 1e3);
    measure_at(TRIM_MID_CODE, i_mid_ua);
    if (!(i_mid_ua > 0.0)) begin
      code = TRIM_MID_CODE;
      clamped = 1'b1;
      i_trimmed_ua = i_mid_ua;
      pass = 1'b0;
      return;
    end
    code = trim_code(i_mid_ua);
    clamped = trim_clamped(i_mid_ua);
    measure_at(code, i_trimmed_ua);
    pass = trim_pass(i_trimmed_ua) && !clamped;
  endtask

  // Trim as above, then screen the two readings for a leak on VDDA. This adds no reading.
  task automatic run_trim_screened(output int code, output real i_mid_ua,
                                   output real i_trimmed_ua, output bit clamped,
                                   output bit pass, output bit ratio_ok);
    run_trim(code, i_mid_ua, i_trimmed_ua, clamped, pass);
    ratio_ok = trim_ratio_ok(i_mid_ua, i_trimmed_ua, code);
  endtask
endmodule
