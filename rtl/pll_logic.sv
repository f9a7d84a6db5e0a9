module pll_logic
  import pll_logic_pkg::*;
(
  input  logic                 clk_logic,
  input  logic                 rst_n,
  input  logic                 tap100m,
  input  logic                 phase_ok,
  input  logic                 trim_high,
  input  logic                 vtune_high,
  input  logic                 vtune_low,
  input  logic                 reg_write,
  input  logic [3:0]           reg_addr,
  input  logic [7:0]           reg_wdata,
  output logic [7:0]           reg_rdata,
  output logic [3:0]           band,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 en,
  output logic                 hold,
  output logic                 pump_en,
  output logic                 bias_settle,
  output logic                 locked
);

  logic rst_logic_n;
  logic rst_tap_n;
  logic [TAP_COUNT_BITS-1:0] tap_gray;
  logic [TAP_COUNT_BITS-1:0] tap_count;

  logic fallback;
  logic bypass;
  logic band_force;
  logic restart;
  logic [TRIM_BITS-1:0] trim_preset;
  logic [3:0] band_preset;
  logic [3:0] band_force_code;
  logic [7:0] bias_wait;
  logic [7:0] trim_settle;
  logic [7:0] band_window;
  logic [7:0] fine_window;

  state_t state;
  logic trim_start;
  logic band_start;
  logic load_preset;
  logic abort;
  logic trim_done;
  logic trim_fail;
  logic band_done;
  logic band_fail;
  logic lock_found;
  logic loss;
  logic step_up;
  logic step_down;
  logic vtune_warning;
  logic watch;

  // phase_ok, trim_high, vtune_high and vtune_low are launched by clk_logic
  // (the strobed comparators) or by the falling reference edge (lock_sense),
  // so they need no synchroniser; tap100m is the one foreign clock
  pll_reset_sync logic_reset (
    .clk(clk_logic),
    .rst_n,
    .rst_sync_n(rst_logic_n)
  );

  pll_reset_sync tap_reset (
    .clk(tap100m),
    .rst_n,
    .rst_sync_n(rst_tap_n)
  );

  pll_tap_counter #(.WIDTH(TAP_COUNT_BITS)) tap_counter (
    .tap100m,
    .rst_n(rst_tap_n),
    .gray(tap_gray)
  );

  pll_gray_sync #(.WIDTH(TAP_COUNT_BITS)) tap_sync (
    .clk(clk_logic),
    .rst_n(rst_logic_n),
    .gray(tap_gray),
    .count(tap_count)
  );

  pll_registers registers (
    .clk(clk_logic),
    .rst_n(rst_logic_n),
    .reg_write,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .fallback,
    .bypass,
    .band_force,
    .restart,
    .trim_preset,
    .band_preset,
    .band_force_code,
    .bias_wait,
    .trim_settle,
    .band_window,
    .fine_window,
    .locked,
    .trim_fail,
    .band_fail,
    .vtune_warning,
    .vtune_high,
    .vtune_low,
    .trim_code(trim),
    .band_code(band),
    .loss,
    .state
  );

  pll_sequencer sequencer (
    .clk(clk_logic),
    .rst_n(rst_logic_n),
    .restart,
    .bypass,
    .bias_wait,
    .trim_done,
    .band_done,
    .lock_found,
    .loss,
    .state,
    .en,
    .hold,
    .pump_en,
    .bias_settle,
    .locked,
    .trim_start,
    .band_start,
    .load_preset,
    .abort
  );

  pll_trim_search trim_search (
    .clk(clk_logic),
    .rst_n(rst_logic_n),
    .load_preset,
    .start(trim_start),
    .abort,
    .use_preset(fallback),
    .preset(trim_preset),
    .settle(trim_settle),
    .trim_high,
    .code(trim),
    .done(trim_done),
    .fail(trim_fail)
  );

  pll_band_search band_search (
    .clk(clk_logic),
    .rst_n(rst_logic_n),
    .load_preset,
    .start(band_start),
    .abort,
    .use_preset(bypass),
    .force_enable(band_force),
    .force_code(band_force_code),
    .preset(band_preset),
    .window_units(band_window),
    .fine_window_units(fine_window),
    .tap_count,
    .step_up,
    .step_down,
    .band,
    .done(band_done),
    .fail(band_fail)
  );

  assign watch = state == STATE_LOCKWAIT;

  pll_lock_detect lock_detect (
    .clk(clk_logic),
    .rst_n(rst_logic_n),
    .watch,
    .locked,
    .phase_ok,
    .vtune_high,
    .vtune_low,
    .lock_found,
    .loss,
    .step_up,
    .step_down,
    .vtune_warning
  );

endmodule
