package pll_logic_pkg;

  // timings chosen so that every term of the sequence has its own size
  localparam int BIAS_WAIT_CYCLES = 10;
  localparam int TRIM_BITS = 3;
  localparam int TRIM_SETTLE_CYCLES = 4;
  localparam int BAND_SETTLE_CYCLES = 2;
  localparam int BAND_COARSE_DECISIONS = 5;
  localparam int BAND_WINDOW_CYCLES = 20;
  localparam int BAND_FINE_WINDOW_CYCLES = 100;
  localparam int CLOSE_CYCLES = 7;
  localparam int LOCK_CYCLES = 30;
  localparam int TRIM_PRESET = 16;

endpackage
