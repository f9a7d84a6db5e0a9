module pll_band_search
  import pll_logic_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      load_preset,
  input  logic                      start,
  input  logic                      abort,
  input  logic                      use_preset,
  input  logic                      force_enable,
  input  logic [3:0]                force_code,
  input  logic [3:0]                preset,
  input  logic [7:0]                window_units,
  input  logic [7:0]                fine_window_units,
  input  logic [TAP_COUNT_BITS-1:0] tap_count,
  input  logic                      step_up,
  input  logic                      step_down,
  output logic [3:0]                band,
  output logic                      done,
  output logic                      fail
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    DECIDE
  } phase_t;

  typedef enum logic [1:0] {
    COARSE,
    FINE_FIRST,
    FINE_DOWN,
    FINE_UP
  } step_t;

  localparam int CYCLE_BITS = 11;
  localparam int SUM_BITS = TAP_COUNT_BITS + 1;

  phase_t phase;
  step_t step;
  logic [1:0] bit_index;
  logic [3:0] base;
  logic [CYCLE_BITS-1:0] timer;
  logic [CYCLE_BITS-1:0] window;
  logic [TAP_COUNT_BITS-1:0] count_start;
  logic [TAP_COUNT_BITS-1:0] count;
  logic [TAP_COUNT_BITS-1:0] count_fast;
  logic [TAP_COUNT_BITS-1:0] count_slow;
  logic [TAP_COUNT_BITS-1:0] expected;
  logic below;
  logic above_by_two;
  logic below_by_two;

  // a window of W clk_logic cycles expects exactly W counts at 6.4 GHz
  assign window = CYCLE_BITS'((step == COARSE) ? window_units : fine_window_units) * CYCLE_BITS'(WINDOW_UNIT_CYCLES);
  assign expected = TAP_COUNT_BITS'(window);
  assign below = count < expected;
  assign above_by_two = count > expected + TAP_COUNT_BITS'(1);
  assign below_by_two = count + TAP_COUNT_BITS'(1) < expected;

  // base and base + 1 straddle the target; base wins when its excess over the
  // target is no larger than the shortfall of base + 1
  function automatic logic base_nearer(input logic [TAP_COUNT_BITS-1:0] fast,
                                       input logic [TAP_COUNT_BITS-1:0] slow);
    return SUM_BITS'(fast) + SUM_BITS'(slow) <= {expected, 1'b0};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      step <= COARSE;
      bit_index <= '0;
      base <= '0;
      timer <= '0;
      count_start <= '0;
      count <= '0;
      count_fast <= '0;
      count_slow <= '0;
      band <= 4'(BAND_PRESET);
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE: begin
            if (start && force_enable) begin
              band <= force_code;
              fail <= 1'b0;
              done <= 1'b1;
            end else if (start && use_preset) begin
              band <= preset;
              fail <= 1'b0;
              done <= 1'b1;
            end else if (start) begin
              step <= COARSE;
              bit_index <= 2'(BAND_COARSE_DECISIONS - 1);
              band <= 4'b1000;
              fail <= 1'b0;
              timer <= CYCLE_BITS'(BAND_SETTLE_CYCLES - 1);
              phase <= SETTLE;
            end else if (load_preset) begin
              band <= force_enable ? force_code : preset;
              fail <= 1'b0;
            end else if (!force_enable && step_up) begin
              if (band == 4'd15) fail <= 1'b1;
              else band <= band + 4'd1;
            end else if (!force_enable && step_down) begin
              if (band == 4'd0) fail <= 1'b1;
              else band <= band - 4'd1;
            end
          end

          SETTLE: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              count_start <= tap_count;
              timer <= window - 1'b1;
              phase <= COUNT;
            end
          end

          COUNT: begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              count <= tap_count - count_start;
              phase <= DECIDE;
            end
          end

          DECIDE: begin
            timer <= CYCLE_BITS'(BAND_SETTLE_CYCLES - 1);
            phase <= SETTLE;
            case (step)
              // successive approximation: a higher code lowers the frequency, so
              // keep a bit while the count still reaches the target
              COARSE: begin
                if (below) band[bit_index] <= 1'b0;
                if (bit_index != 2'd0) begin
                  band[bit_index-2'd1] <= 1'b1;
                  bit_index <= bit_index - 2'd1;
                end else begin
                  base <= below ? {band[3:1], 1'b0} : band;
                  band <= below ? {band[3:1], 1'b0} : band;
                  step <= FINE_FIRST;
                end
              end

              FINE_FIRST, FINE_DOWN: begin
                if (below && base == 4'd0) begin
                  fail <= below_by_two;
                  done <= 1'b1;
                  phase <= IDLE;
                end else if (below) begin
                  count_slow <= count;
                  base <= base - 4'd1;
                  band <= base - 4'd1;
                  step <= FINE_DOWN;
                end else if (step == FINE_DOWN) begin
                  band <= base_nearer(count, count_slow) ? base : base + 4'd1;
                  done <= 1'b1;
                  phase <= IDLE;
                end else if (base == 4'd15) begin
                  fail <= above_by_two;
                  done <= 1'b1;
                  phase <= IDLE;
                end else begin
                  count_fast <= count;
                  band <= base + 4'd1;
                  step <= FINE_UP;
                end
              end

              FINE_UP: begin
                if (!below && band == 4'd15) begin
                  fail <= above_by_two;
                  done <= 1'b1;
                  phase <= IDLE;
                end else if (!below) begin
                  count_fast <= count;
                  base <= band;
                  band <= band + 4'd1;
                end else begin
                  band <= base_nearer(count_fast, count) ? base : band;
                  done <= 1'b1;
                  phase <= IDLE;
                end
              end

              default: step <= COARSE;
            endcase
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
