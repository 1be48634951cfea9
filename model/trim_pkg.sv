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

  // Ratio screen limit, above the worst ratio error that DAC mismatch of 3 sigma gives
  localparam real TRIM_RATIO_PCT   = 3.0;

  // Wait after power-up before the first reading, twice the specification's start-up limit
  // of 100 us (24 us measured at ss_cold by the startup bench)
  localparam real TRIM_POWER_UP_US = 200.0;

  // Tester timing per reading. I(VDDA) settles to 0.1% within 2.1 us of a code change
  // (trim_settle bench, ss_cold), so 10 us is waited. The measuring time is the tester's.
  localparam real TRIM_SETTLE_US   = 10.0;
  localparam real TRIM_MEASURE_US  = 1000.0;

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

  // Compare the two readings with the DAC's unit count. A leak on VDDA adds to both
  // readings and pulls their ratio towards one, so it shows at codes away from mid code.
  function automatic real trim_ratio_error_pct(input real i_mid_ua, input real i_trimmed_ua,
                                               input int code);
    real expected_ua;
    expected_ua = i_mid_ua * real'(TRIM_N0 + code) / real'(TRIM_N0 + TRIM_MID_CODE);
    return 100.0 * (i_trimmed_ua - expected_ua) / expected_ua;
  endfunction

  function automatic bit trim_ratio_ok(input real i_mid_ua, input real i_trimmed_ua,
                                       input int code);
    real error_pct;
    if (!(i_mid_ua > 0.0)) return 1'b0;
    error_pct = trim_ratio_error_pct(i_mid_ua, i_trimmed_ua, code);
    return (error_pct <= TRIM_RATIO_PCT) && (error_pct >= -TRIM_RATIO_PCT);
  endfunction

endpackage
