package pll_logic_pkg;

  // default timings, in clk_logic cycles
  localparam int BIAS_WAIT_CYCLES = 50;
  localparam int TRIM_BITS = 5;
  localparam int TRIM_SETTLE_CYCLES = 16;
  localparam int BAND_SETTLE_CYCLES = 8;
  localparam int BAND_COARSE_DECISIONS = 4;
  localparam int BAND_WINDOW_CYCLES = 128;
  localparam int BAND_FINE_WINDOW_CYCLES = 720;
  localparam int CLOSE_CYCLES = 1;
  localparam int LOCK_CYCLES = 64;
  localparam int LOSS_WINDOW_CYCLES = 16;
  localparam int LOSS_MISSES = 4;
  localparam int VTUNE_OUT_CYCLES = 200;
  localparam int WINDOW_UNIT_CYCLES = 8;

  // reset values of the preset codes
  localparam int TRIM_PRESET = 16;
  localparam int BAND_PRESET = 8;

  localparam int TAP_COUNT_BITS = 12;

  typedef enum logic [2:0] {
    STATE_RESET    = 3'd0,
    STATE_BIAS     = 3'd1,
    STATE_TRIM     = 3'd2,
    STATE_BAND     = 3'd3,
    STATE_CLOSE    = 3'd4,
    STATE_LOCKWAIT = 3'd5,
    STATE_LOCKED   = 3'd6
  } state_t;

  // register map
  localparam logic [3:0] ADDR_CONTROL     = 4'h0;
  localparam logic [3:0] ADDR_TRIM_PRESET = 4'h1;
  localparam logic [3:0] ADDR_BAND_PRESET = 4'h2;
  localparam logic [3:0] ADDR_BAND_FORCE  = 4'h3;
  localparam logic [3:0] ADDR_BIAS_WAIT   = 4'h4;
  localparam logic [3:0] ADDR_TRIM_SETTLE = 4'h5;
  localparam logic [3:0] ADDR_BAND_WINDOW = 4'h6;
  localparam logic [3:0] ADDR_FINE_WINDOW = 4'h7;
  localparam logic [3:0] ADDR_STATUS      = 4'h8;
  localparam logic [3:0] ADDR_TRIM_RESULT = 4'h9;
  localparam logic [3:0] ADDR_BAND_RESULT = 4'hA;
  localparam logic [3:0] ADDR_LOSS_COUNT  = 4'hB;
  localparam logic [3:0] ADDR_STATE       = 4'hC;

endpackage
