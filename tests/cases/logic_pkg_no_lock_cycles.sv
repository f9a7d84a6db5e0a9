package pll_logic_pkg;

  localparam int BIAS_WAIT_CYCLES = 50;
  localparam int TRIM_BITS = 5;
  localparam int TRIM_SETTLE_CYCLES = 16;
  localparam int BAND_SETTLE_CYCLES = 8;
  localparam int BAND_COARSE_DECISIONS = 4;
  localparam int BAND_WINDOW_CYCLES = 128;
  localparam int BAND_FINE_WINDOW_CYCLES = 720;
  localparam int CLOSE_CYCLES = 1;

endpackage
