// Trim code calculator
module trim_calc;
  import trim_pkg::*;

  real i_mid_ua;
  real i_trimmed_ua;

  initial begin
    if (!$value$plusargs("i_mid_ua=%f", i_mid_ua)) begin
      $display("error: give +i_mid_ua=<current in uA>");
      $fatal(1);
    end
    if (!(i_mid_ua > 0.0)) begin
      $display("error: i_mid_ua must be positive, got %f", i_mid_ua);
      $fatal(1);
    end
    $display("code %0d", trim_code(i_mid_ua));
    $display("clamped %0d", trim_clamped(i_mid_ua));
    if ($value$plusargs("i_trimmed_ua=%f", i_trimmed_ua))
      $display("pass %0d", trim_pass(i_trimmed_ua));
    $finish;
  end
endmodule
