// Test input: the tt package written by benches/model.py in its run of 2026-12-25 on the
// extracted core (signoff sim signoff/afe.toml model --corner tt), copied unchanged below.
// Model parameters at corner tt
// Written by benches/model.py from the block runs of this corner; do not edit.
package afe_corner_pkg;

  localparam string CORNER = "tt";
  localparam real TEMP_C = 2.700000000e+01;
  localparam real VDD_V = 1.800000000e+00;
  localparam real C_UNIT_F = 2.060450000e-13;
  localparam int N_IN_P = 50;
  localparam int N_IN_N = 50;
  localparam int N_F_N = 1;
  localparam real C_IN_P_F = 1.079320000e-11;
  localparam real C_CROSS_P_F = 2.978360000e-14;
  localparam real C_FB_P_F = 5.276800000e-16;
  localparam real C_NODE_P_F = 1.331822897e-11;
  localparam real C_IN_N_F = 1.079174000e-11;
  localparam real C_CROSS_N_F = 3.071060000e-14;
  localparam real C_FB_N_F = 2.165657900e-13;
  localparam real C_NODE_N_F = 1.338763496e-11;
  localparam real C_PAIR_F = 2.170808590e-12;
  localparam real G_P_S = 4.733294491e-15;
  localparam real G_N_S = 4.777995946e-15;
  localparam real A0 = 8.519318981e+04;
  localparam real POLE_1_HZ = 1.068942459e+01;
  localparam real POLE_2_HZ = 2.009834221e+07;
  localparam real NOISE_WHITE_V2_HZ = 1.658394251e-15;
  localparam real NOISE_FLICKER_V2 = 9.329136568e-13;
  localparam real VCM_OVER_VREF = 6.996820000e-01;

  // Axes of the current table
  localparam real TABLE_TEMP_LOW = 0.0;
  localparam real TABLE_TEMP_MID = 27.0;
  localparam real TABLE_TEMP_HIGH = 70.0;
  localparam real TABLE_VDD_LOW = 1.62;
  localparam real TABLE_VDD_MID = 1.8;
  localparam real TABLE_VDD_HIGH = 1.98;

  // Supply current at the table's codes, temperatures and supplies, uA
  function automatic real table_ua(input int rail, input int code_index,
                                   input int temp_index, input int vdd_index);
    case (((rail * 5 + code_index) * 3 + temp_index) * 3 + vdd_index)
      0: return 7.494480000e+00;
      1: return 7.531390000e+00;
      2: return 7.559880000e+00;
      3: return 7.413200000e+00;
      4: return 7.446430000e+00;
      5: return 7.472530000e+00;
      6: return 7.265680000e+00;
      7: return 7.292190000e+00;
      8: return 7.314630000e+00;
      9: return 7.803190000e+00;
      10: return 7.843350000e+00;
      11: return 7.872140000e+00;
      12: return 7.719370000e+00;
      13: return 7.754200000e+00;
      14: return 7.781460000e+00;
      15: return 7.565870000e+00;
      16: return 7.593620000e+00;
      17: return 7.616990000e+00;
      18: return 8.110770000e+00;
      19: return 8.152940000e+00;
      20: return 8.184420000e+00;
      21: return 8.025350000e+00;
      22: return 8.061860000e+00;
      23: return 8.090180000e+00;
      24: return 7.865900000e+00;
      25: return 7.894860000e+00;
      26: return 7.919210000e+00;
      27: return 8.729910000e+00;
      28: return 8.775160000e+00;
      29: return 8.808460000e+00;
      30: return 8.636920000e+00;
      31: return 8.676590000e+00;
      32: return 8.707280000e+00;
      33: return 8.465440000e+00;
      34: return 8.496860000e+00;
      35: return 8.523170000e+00;
      36: return 9.964560000e+00;
      37: return 1.001890000e+01;
      38: return 1.005530000e+01;
      39: return 9.857710000e+00;
      40: return 9.904190000e+00;
      41: return 9.939540000e+00;
      42: return 9.662520000e+00;
      43: return 9.698990000e+00;
      44: return 9.729270000e+00;
      45: return 2.469020000e+00;
      46: return 2.500930000e+00;
      47: return 2.540690000e+00;
      48: return 2.438390000e+00;
      49: return 2.468630000e+00;
      50: return 2.505870000e+00;
      51: return 2.382780000e+00;
      52: return 2.410890000e+00;
      53: return 2.444920000e+00;
      54: return 2.469020000e+00;
      55: return 2.500930000e+00;
      56: return 2.540690000e+00;
      57: return 2.438390000e+00;
      58: return 2.468630000e+00;
      59: return 2.505870000e+00;
      60: return 2.382780000e+00;
      61: return 2.410890000e+00;
      62: return 2.444920000e+00;
      63: return 2.469020000e+00;
      64: return 2.500930000e+00;
      65: return 2.540690000e+00;
      66: return 2.438390000e+00;
      67: return 2.468630000e+00;
      68: return 2.505870000e+00;
      69: return 2.382780000e+00;
      70: return 2.410890000e+00;
      71: return 2.444920000e+00;
      72: return 2.469020000e+00;
      73: return 2.500930000e+00;
      74: return 2.540690000e+00;
      75: return 2.438390000e+00;
      76: return 2.468630000e+00;
      77: return 2.505870000e+00;
      78: return 2.382780000e+00;
      79: return 2.410890000e+00;
      80: return 2.444920000e+00;
      81: return 2.469020000e+00;
      82: return 2.500930000e+00;
      83: return 2.540690000e+00;
      84: return 2.438390000e+00;
      85: return 2.468630000e+00;
      86: return 2.505870000e+00;
      87: return 2.382780000e+00;
      88: return 2.410890000e+00;
      89: return 2.444920000e+00;
      default: return -1.0;
    endcase
  endfunction

  // Points between the table's where the bench compares the model's current
  localparam int CHECK_POINTS = 4;
  localparam int CHECK_CODES = 2;

  function automatic real check_temp_c(input int index);
    case (index)
      0: return 13.5;
      1: return 48.5;
      2: return 13.5;
      3: return 48.5;
      default: return -1.0;
    endcase
  endfunction

  function automatic real check_vdd_v(input int index);
    case (index)
      0: return 1.71;
      1: return 1.89;
      2: return 1.89;
      3: return 1.71;
      default: return -1.0;
    endcase
  endfunction

  function automatic int check_code(input int index);
    case (index)
      0: return 7;
      1: return 15;
      default: return -1;
    endcase
  endfunction

endpackage
