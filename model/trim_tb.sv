// Trim bench over process and DAC mismatch
`timescale 1ns / 1ps

module trim_tb;
  import trim_pkg::*;
  import afe_corner_pkg::*;

  // The inputs stay at zero, so a step far too coarse for the band-pass filter is safe and
  // only sets how often the supply currents update. The tester's waits are whole steps, and
  // every change is made half a step off the model's updates to avoid a race.
  localparam real STEP_S = 1e-3;
  localparam real STEP_NS = STEP_S * 1e9;

  // Process grid as a scale on the corner's own currents. It runs past the trim range
  // (0.72 to 1.21 at ff_hot, 0.90 to 1.52 at ss_cold) at both ends, so that dies clamp.
  localparam real SCALE_LOW = 0.60;
  localparam real SCALE_STEP = 0.005;
  localparam int  SCALE_POINTS = 201;

  // DAC mismatch cases, every segment at -3, 0 or +3 sigma
  localparam real MISMATCH_SIGMAS = 3.0;
  localparam int  MISMATCH_CASES = 81;
  localparam int  MISMATCH_NONE = 40;

  // Sweep after trim. The model is linear in supply between its table points.
  localparam int TEMP_POINTS = 5;
  localparam int VDD_POINTS = 3;

  // Leak dies
  localparam int LEAK_VALUES = 4;
  localparam int LEAK_CODES = 7;

  // Junction leaks on VDDA, given at 27 C, that reach about 1 uA at 70 C: 3 nA doubling
  // every 5 C (an n-well diode grows about 390 times from 27 to 70 C) and 35 nA doubling
  // every 8.8 C (30 times)
  localparam int  JUNCTION_LEAKS = 2;
  localparam int  JUNCTION_CODES = 3;

  localparam int MAX_MISSES = 64;
  localparam int ESCAPE_LINES = 100;
  localparam int LEAK_SEARCH_STEPS = 14;
  localparam int MAX_WORDS = 32;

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

  // Sigma of each segment against the always-on units, from 30 samples of
  // benches/dac_mismatch.sp at tt. Mismatch of the always-on units moves every code alike,
  // so the process scale covers it.
  function automatic real segment_sigma(input int segment);
    case (segment)
      0: return 0.030;
      1: return 0.025;
      2: return 0.016;
      default: return 0.0125;
    endcase
  endfunction

  // Level of one segment in a mismatch case, -1, 0 or +1 in base 3
  function automatic int mismatch_level(input int mismatch_case, input int segment);
    int rest;
    rest = mismatch_case;
    for (int step = 0; step < segment; step++) rest = rest / 3;
    return rest % 3 - 1;
  endfunction

  function automatic real temp_at(input int index);
    case (index)
      0: return 0.0;
      1: return 13.5;
      2: return 27.0;
      3: return 48.5;
      default: return 70.0;
    endcase
  endfunction

  function automatic real vdd_at(input int index);
    return 1.62 + 0.18 * index;
  endfunction

  function automatic real leak_ua_at(input int index);
    case (index)
      0: return 0.25;
      1: return 0.5;
      2: return 1.0;
      default: return 2.0;
    endcase
  endfunction

  function automatic int leak_code_at(input int index);
    case (index)
      0: return 0;
      1: return 2;
      2: return 4;
      3: return 7;
      4: return 8;
      5: return 12;
      default: return 15;
    endcase
  endfunction

  function automatic string die_label(input real scale, input int mismatch_case);
    string signs;
    signs = "";
    for (int segment = 0; segment < 4; segment++)
      case (mismatch_level(mismatch_case, segment))
        -1: signs = {signs, "-"};
        0: signs = {signs, "0"};
        default: signs = {signs, "+"};
      endcase
    return $sformatf("p%.3f_m%s", scale, signs);
  endfunction

  // Listed misses, one a line: corner, die label, reason of three words or more
  string miss_file;
  string miss_corner [MAX_MISSES];
  string miss_label [MAX_MISSES];
  string miss_reason [MAX_MISSES];
  bit    miss_used [MAX_MISSES];
  int    miss_count = 0;
  string words [MAX_WORDS];

  // Split at blanks and line ends, by character code because Icarus reads "\r" as "r"
  task automatic split_words(input string text, output int total);
    int start;
    total = 0;
    start = -1;
    for (int index = 0; index <= text.len(); index++) begin
      if (index == text.len() || text[index] == 8'd32 || text[index] == 8'd9
          || text[index] == 8'd10 || text[index] == 8'd13) begin
        if (start >= 0 && total < MAX_WORDS) begin
          words[total] = text.substr(start, index - 1);
          total++;
        end
        start = -1;
      end else if (start < 0) begin
        start = index;
      end
    end
  endtask

  task automatic read_misses(output int errors);
    int    handle, line_number, total;
    string line;
    errors = 0;
    handle = $fopen(miss_file, "r");
    if (handle == 0) begin
      $display("error: cannot open the list of misses %s", miss_file);
      errors = 1;
      return;
    end
    line_number = 0;
    for (int count = 0; count < 10000 && !$feof(handle); count++) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      line_number++;
      split_words(line, total);
      if (total == 0 || words[0][0] == "#") continue;
      if (total < 5) begin
        $display("error: %s:%0d: expected a corner, a die label and a reason of three words",
                 miss_file, line_number);
        errors++;
      end else if (miss_count == MAX_MISSES) begin
        $display("error: %s: more than %0d misses", miss_file, MAX_MISSES);
        errors++;
      end else begin
        miss_corner[miss_count] = words[0];
        miss_label[miss_count] = words[1];
        miss_reason[miss_count] = words[2];
        for (int word = 3; word < total; word++)
          miss_reason[miss_count] = {miss_reason[miss_count], " ", words[word]};
        miss_used[miss_count] = 1'b0;
        miss_count++;
      end
    end
    $fclose(handle);
  endtask

  function automatic int listed_miss(input string label);
    for (int index = 0; index < MAX_MISSES; index++)
      if (index < miss_count && miss_corner[index] == CORNER && miss_label[index] == label)
        return index;
    return -1;
  endfunction

  function automatic real junction_leak_ua_at(input int index);
    return (index == 0) ? 0.003 : 0.035;
  endfunction

  function automatic real junction_doubling_c_at(input int index);
    return (index == 0) ? 5.0 : 8.8;
  endfunction

  function automatic int junction_code_at(input int index);
    case (index)
      0: return 0;
      1: return 8;
      default: return 15;
    endcase
  endfunction

  real leak_doubling_c = 0.0;

  // Trim one die at the trim point, then hold its code over temperature and supply
  task automatic run_die(input real scale, input int mismatch_case, input real leak_ua,
                         output int code, output real i_mid_ua, output real i_trimmed_ua,
                         output bit clamped, output bit pass, output bit ratio_ok,
                         output real worst_pct, output bit in_window);
    real current_ua, error_pct;

    // Set the die and put it at the trim point
    dut.process_scale = scale;
    dut.segment_error[0] = MISMATCH_SIGMAS * segment_sigma(0) * mismatch_level(mismatch_case, 0);
    dut.segment_error[1] = MISMATCH_SIGMAS * segment_sigma(1) * mismatch_level(mismatch_case, 1);
    dut.segment_error[2] = MISMATCH_SIGMAS * segment_sigma(2) * mismatch_level(mismatch_case, 2);
    dut.segment_error[3] = MISMATCH_SIGMAS * segment_sigma(3) * mismatch_level(mismatch_case, 3);
    dut.vdda_leak_a = leak_ua * 1e-6;
    dut.vdda_leak_doubling_c = leak_doubling_c;
    dut.temperature_c = TRIM_TEMP_C;
    vdda = TRIM_VDD_V;
    vddb = TRIM_VDD_V;

    // Trim as the tester does
    tester.run_trim_screened(code, i_mid_ua, i_trimmed_ua, clamped, pass, ratio_ok);

    // Sweep temperature and supply with the code held
    worst_pct = 0.0;
    in_window = 1'b1;
    for (int temp_index = 0; temp_index < TEMP_POINTS; temp_index++)
      for (int vdd_index = 0; vdd_index < VDD_POINTS; vdd_index++) begin
        dut.temperature_c = temp_at(temp_index);
        vdda = vdd_at(vdd_index);
        vddb = vdda;
        #(STEP_NS);
        current_ua = dut.i_vdda * 1e6;
        error_pct = 100.0 * (current_ua - TRIM_TARGET_UA) / TRIM_TARGET_UA;
        if (error_pct < 0.0) error_pct = -error_pct;
        if (error_pct > worst_pct) worst_pct = error_pct;
        if (error_pct > TRIM_SPEC_PCT) in_window = 1'b0;
      end
  endtask

  // Place a die without mismatch in the middle of a code, with the leak included
  task automatic run_leak_die(input real leak_ua, input int target_code, input real centre_mid_ua,
                              output int code, output real i_mid_ua, output real i_trimmed_ua,
                              output bit pass, output bit ratio_ok, output real worst_pct);
    real scale;
    bit  clamped, in_window;
    scale = ((TRIM_N0 + TRIM_MID_CODE) * TRIM_TARGET_UA / (TRIM_N0 + target_code) - leak_ua)
            / centre_mid_ua;
    run_die(scale, MISMATCH_NONE, leak_ua, code, i_mid_ua, i_trimmed_ua, clamped, pass, ratio_ok,
            worst_pct, in_window);
  endtask

  int    dies = 0, passed = 0, escapes = 0, overkill = 0, clamped_dies = 0;
  int    listed_misses = 0, unlisted_escapes = 0, stale_misses = 0, ratio_rejects = 0;
  int    leak_dies = 0, leaks_caught = 0, leaks_missed = 0, list_errors;
  int    junction_dies = 0, junction_caught = 0, junction_escaped = 0;
  real   worst_pass_pct = 0.0, worst_ratio_pct = 0.0;
  real   worst_ratio_at [TRIM_MAX_CODE + 1];
  int    overkill_clamped = 0, clamped_low = 0, clamped_high = 0, clamped_passes = 0;
  real   scale, leak_ua, leak_low, leak_high, centre_mid_ua, ratio_pct;
  real   i_mid_ua, i_trimmed_ua, worst_pct;
  int    code, miss;
  bit    clamped, pass, ratio_ok, in_window, caught, centre_pass;
  string label;

  initial begin
    if (!$value$plusargs("misses=%s", miss_file)) miss_file = "model/trim_misses.txt";
    read_misses(list_errors);
    if (list_errors > 0) $fatal(1, "the list of misses %s cannot be used", miss_file);
    $display("trim: corner %s, %0d listed misses in %s", CORNER, miss_count, miss_file);

    // Power up at the trim point, half a step off the model's updates
    #(0.5 * STEP_NS);
    vss = 0.0;
    vref = 0.5;
    in_p = 0.0;
    in_n = 0.0;
    vdda = TRIM_VDD_V;
    vddb = TRIM_VDD_V;

    for (int index = 0; index <= TRIM_MAX_CODE; index++) worst_ratio_at[index] = 0.0;

    // Trim the corner's own die
    run_die(1.0, MISMATCH_NONE, 0.0, code, centre_mid_ua, i_trimmed_ua, clamped, pass, ratio_ok,
            worst_pct, in_window);
    $display({"trim: centre die, mid code %.4f uA, code %0d, verify %.4f uA, pass %0d, ",
              "worst %.2f %%"},
             centre_mid_ua, code, i_trimmed_ua, pass, worst_pct);
    centre_pass = pass;
    if (!centre_pass) $display("error: the corner's own die fails the trim check");

    // Sweep the process and mismatch grid
    $display("trim: %0d process points from %.3f by %.3f, %0d mismatch cases at %.0f sigma",
             SCALE_POINTS, SCALE_LOW, SCALE_STEP, MISMATCH_CASES, MISMATCH_SIGMAS);
    for (int scale_index = 0; scale_index < SCALE_POINTS; scale_index++) begin
      scale = SCALE_LOW + scale_index * SCALE_STEP;
      for (int mismatch_case = 0; mismatch_case < MISMATCH_CASES; mismatch_case++) begin
        run_die(scale, mismatch_case, 0.0, code, i_mid_ua, i_trimmed_ua, clamped, pass,
                ratio_ok, worst_pct, in_window);
        dies++;
        if (clamped) begin
          clamped_dies++;
          if (code == 0) clamped_low++;
          else clamped_high++;
          if (pass) begin
            clamped_passes++;
            $display("error: clamped die %s passes the check", die_label(scale, mismatch_case));
          end
        end
        if (!pass) begin
          if (in_window) overkill++;
          if (in_window && clamped) overkill_clamped++;
          continue;
        end

        // Judge a die that passes
        passed++;
        label = die_label(scale, mismatch_case);
        if (worst_pct > worst_pass_pct) worst_pass_pct = worst_pct;
        ratio_pct = trim_ratio_error_pct(i_mid_ua, i_trimmed_ua, code);
        if (ratio_pct < 0.0) ratio_pct = -ratio_pct;
        if (ratio_pct > worst_ratio_pct) worst_ratio_pct = ratio_pct;
        if (ratio_pct > worst_ratio_at[code]) worst_ratio_at[code] = ratio_pct;
        if (!ratio_ok) begin
          ratio_rejects++;
          $display("error: ratio screen rejects good die %s, code %0d, ratio off by %.2f %%",
                   label, code, ratio_pct);
        end
        if (in_window) continue;
        escapes++;
        miss = listed_miss(label);
        if (miss >= 0) begin
          listed_misses++;
          miss_used[miss] = 1'b1;
          $display("trim: listed miss %s, code %0d, worst %.2f %%: %s", label, code, worst_pct,
                   miss_reason[miss]);
        end else begin
          unlisted_escapes++;
          if (unlisted_escapes <= ESCAPE_LINES)
            $display("error: escape %s, code %0d, verify %.4f uA, worst %.2f %% over 0 to 70 C",
                     label, code, i_trimmed_ua, worst_pct);
        end
      end
      if (scale_index % 20 == 0 || scale_index == SCALE_POINTS - 1)
        $display("trim: process scale %.3f done, %0d dies, %0d pass, %0d escapes", scale, dies,
                 passed, escapes);
    end

    $display("trim: %0d overkill dies, %0d of them clamped", overkill, overkill_clamped);
    $display("trim: %0d dies clamped at code 0, %0d at code %0d", clamped_low, clamped_high,
             TRIM_MAX_CODE);
    if (clamped_low == 0 || clamped_high == 0)
      $display("error: the process grid does not reach past the trim range at both ends");
    for (int index = 0; index <= TRIM_MAX_CODE; index++)
      $display("trim: code %0d, worst ratio error of passing dies %.2f %%", index,
               worst_ratio_at[index]);

    // Leak dies without mismatch
    for (int leak_index = 0; leak_index < LEAK_VALUES; leak_index++)
      for (int code_index = 0; code_index < LEAK_CODES; code_index++) begin
        leak_ua = leak_ua_at(leak_index);
        run_leak_die(leak_ua, leak_code_at(code_index), centre_mid_ua, code, i_mid_ua,
                     i_trimmed_ua, pass, ratio_ok, worst_pct);
        leak_dies++;
        caught = !(pass && ratio_ok);
        if (caught) leaks_caught++;
        else leaks_missed++;
        $display({"trim: leak %.2f uA at code %0d, ratio off by %+.2f %%, check %0d, ",
                  "screen %0d, worst %.2f %%, %s"},
                 leak_ua, code, trim_ratio_error_pct(i_mid_ua, i_trimmed_ua, code), pass,
                 ratio_ok, worst_pct, caught ? "caught" : "missed");
      end

    // Search the smallest leak that the ratio screen rejects at each code
    for (int target = 0; target <= TRIM_MAX_CODE; target++) begin
      leak_low = 0.0;
      leak_high = 0.95 * (TRIM_N0 + TRIM_MID_CODE) * TRIM_TARGET_UA / (TRIM_N0 + target);
      run_leak_die(leak_high, target, centre_mid_ua, code, i_mid_ua, i_trimmed_ua, pass,
                   ratio_ok, worst_pct);
      if (ratio_ok) begin
        $display("trim: code %0d, the ratio screen rejects no leak up to %.2f uA", target,
                 leak_high);
        continue;
      end
      for (int step = 0; step < LEAK_SEARCH_STEPS; step++) begin
        leak_ua = 0.5 * (leak_low + leak_high);
        run_leak_die(leak_ua, target, centre_mid_ua, code, i_mid_ua, i_trimmed_ua, pass,
                     ratio_ok, worst_pct);
        if (ratio_ok) leak_low = leak_ua;
        else leak_high = leak_ua;
      end
      $display("trim: code %0d, smallest leak rejected %.3f uA", target, leak_high);
    end
    if (leaks_missed > 0)
      $display("trim: %0d leak dies missed, a known limit of the ratio screen and not a failure",
               leaks_missed);

    // Junction leaks: too small at the trim point for either reading to see
    for (int leak_index = 0; leak_index < JUNCTION_LEAKS; leak_index++)
      for (int code_index = 0; code_index < JUNCTION_CODES; code_index++) begin
        leak_ua = junction_leak_ua_at(leak_index);
        leak_doubling_c = junction_doubling_c_at(leak_index);
        run_leak_die(leak_ua, junction_code_at(code_index), centre_mid_ua, code, i_mid_ua,
                     i_trimmed_ua, pass, ratio_ok, worst_pct);
        junction_dies++;
        if (!(pass && ratio_ok)) junction_caught++;
        else if (worst_pct > TRIM_SPEC_PCT) junction_escaped++;
        $display({"trim: junction leak %.3f uA at 27 C, code %0d, check %0d, screen %0d, ",
                  "worst %.2f %% over 0 to 70 C"}, leak_ua, code, pass, ratio_ok, worst_pct);
      end
    leak_doubling_c = 0.0;
    if (junction_escaped > 0)
      $display({"trim: %0d junction-leak dies pass and leave the window when hot, a known ",
                "limit of the procedure and not a failure"}, junction_escaped);

    // Find listed misses that no die needed
    for (int index = 0; index < MAX_MISSES; index++)
      if (index < miss_count && miss_corner[index] == CORNER && !miss_used[index]) begin
        stale_misses++;
        $display("error: listed miss %s at %s did not escape, so remove it from %s",
                 miss_label[index], CORNER, miss_file);
      end

    $display("trim_dies = %0d", dies);
    $display("trim_pass = %0d", passed);
    $display("trim_escapes = %0d", escapes);
    $display("trim_overkill = %0d", overkill);
    $display("trim_clamped = %0d", clamped_dies);
    $display("trim_worst_error_pct = %.4f", worst_pass_pct);
    $display("trim_listed_misses = %0d", listed_misses);
    $display("trim_ratio_worst_pct = %.4f", worst_ratio_pct);
    $display("trim_ratio_rejects = %0d", ratio_rejects);
    $display("trim_leak_dies = %0d", leak_dies);
    $display("trim_leaks_caught = %0d", leaks_caught);
    $display("trim_leaks_missed = %0d", leaks_missed);
    $display("trim_junction_leak_dies = %0d", junction_dies);
    $display("trim_junction_leaks_caught = %0d", junction_caught);
    $display("trim_junction_leaks_escaped = %0d", junction_escaped);

    if (unlisted_escapes > ESCAPE_LINES)
      $display("error: %0d more escapes not printed", unlisted_escapes - ESCAPE_LINES);
    if (unlisted_escapes > 0)
      $display("error: %0d escapes are not listed in %s", unlisted_escapes, miss_file);
    if (unlisted_escapes > 0 || stale_misses > 0 || ratio_rejects > 0 || !centre_pass
        || clamped_low == 0 || clamped_high == 0 || clamped_passes > 0)
      $fatal(1, "trim bench failed");
    $display("trim: bench passed");
    $finish;
  end
endmodule
