module pll_sequencer
  import pll_logic_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       bypass,
  input  logic [7:0] bias_wait,
  input  logic       trim_done,
  input  logic       band_done,
  input  logic       lock_found,
  input  logic       loss,
  output state_t     state,
  output logic       en,
  output logic       hold,
  output logic       pump_en,
  output logic       bias_settle,
  output logic       locked,
  output logic       trim_start,
  output logic       band_start,
  output logic       load_preset,
  output logic       abort
);

  state_t state_next;
  logic [7:0] count;
  logic [7:0] count_next;

  logic closed_next;

  assign abort = restart && state != STATE_RESET;
  assign closed_next = state_next == STATE_CLOSE || state_next == STATE_LOCKWAIT || state_next == STATE_LOCKED;

  always_comb begin
    state_next = state;
    count_next = (count == 8'hFF) ? count : count + 8'd1;

    case (state)
      STATE_RESET: state_next = STATE_BIAS;

      // the wait is compared live, so a shorter wait written during BIAS ends it at once
      STATE_BIAS: begin
        if (count_next >= bias_wait && bypass) state_next = STATE_CLOSE;
        else if (count_next >= bias_wait) state_next = STATE_TRIM;
      end

      STATE_TRIM: if (trim_done) state_next = STATE_BAND;

      STATE_BAND: if (band_done) state_next = STATE_CLOSE;

      STATE_CLOSE: if (count_next >= 8'(CLOSE_CYCLES)) state_next = STATE_LOCKWAIT;

      STATE_LOCKWAIT: if (lock_found) state_next = STATE_LOCKED;

      STATE_LOCKED: if (loss) state_next = STATE_BAND;

      default: state_next = STATE_RESET;
    endcase

    if (restart && state != STATE_RESET) state_next = STATE_BIAS;
    if (state_next != state) count_next = '0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_RESET;
      count <= '0;
      en <= 1'b0;
      hold <= 1'b1;
      pump_en <= 1'b0;
      bias_settle <= 1'b1;
      locked <= 1'b0;
      trim_start <= 1'b0;
      band_start <= 1'b0;
      load_preset <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;

      // hold opens and the pump starts on the same edge
      en <= state_next != STATE_RESET;
      hold <= !closed_next;
      pump_en <= closed_next;
      bias_settle <= state_next == STATE_RESET || state_next == STATE_BIAS;
      locked <= state_next == STATE_LOCKED;

      trim_start <= state_next == STATE_TRIM && state != STATE_TRIM;
      band_start <= state_next == STATE_BAND && state != STATE_BAND;
      load_preset <= state_next == STATE_BIAS;
    end
  end

endmodule
