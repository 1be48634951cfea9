// Bias trim constants and code equation
package trim_pkg;

  // DAC geometry in unit devices
  localparam int TRIM_N0       = 24;
  localparam int TRIM_N_IN     = 16;
  localparam int TRIM_MID_CODE = 8;
  localparam int TRIM_MAX_CODE = 15;

  // Trim point and targets
  localparam real TRIM_TEMP_C      = 27.0;
  localparam real TRIM_VDD_V       = 1.8;
  localparam real TRIM_TARGET_UA   = 10.0;
  localparam real TRIM_SPEC_PCT    = 8.0;

  // The production limit leaves room for the drift that the tester cannot see.
  // 8 % less 2.5 % for temperature and 1.0 % for supply.
  localparam real TRIM_TEST_PCT    = 4.5;

  // Compute the code from the mid-code current
  function automatic int trim_code(input real i_mid_ua);
    real exact;
    int  code;
    exact = (TRIM_N0 + TRIM_MID_CODE) * TRIM_TARGET_UA / i_mid_ua - TRIM_N0;
    code  = (exact < 0.0) ? -$rtoi(-exact + 0.5) : $rtoi(exact + 0.5);
    if (code < 0) code = 0;
    if (code > TRIM_MAX_CODE) code = TRIM_MAX_CODE;
    return code;
  endfunction

  // Flag a code that sits on a clamp
  function automatic bit trim_clamped(input real i_mid_ua);
    real exact;
    exact = (TRIM_N0 + TRIM_MID_CODE) * TRIM_TARGET_UA / i_mid_ua - TRIM_N0;
    return (exact < -0.5) || (exact > TRIM_MAX_CODE + 0.5);
  endfunction

  // Judge the verification measurement at the trim point
  function automatic bit trim_pass(input real i_trimmed_ua);
    real error_pct;
    error_pct = 100.0 * (i_trimmed_ua - TRIM_TARGET_UA) / TRIM_TARGET_UA;
    return (error_pct <= TRIM_TEST_PCT) && (error_pct >= -TRIM_TEST_PCT);
  endfunction

endpackage
