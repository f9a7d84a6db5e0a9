module pll_lock_detect
  import pll_logic_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic watch,
  input  logic locked,
  input  logic phase_ok,
  input  logic vtune_high,
  input  logic vtune_low,
  output logic lock_found,
  output logic loss,
  output logic step_up,
  output logic step_down,
  output logic vtune_warning
);

  localparam int RUN_BITS = $clog2(LOCK_CYCLES + 1);
  localparam int OUT_BITS = $clog2(VTUNE_OUT_CYCLES + 1);
  localparam int MISS_BITS = $clog2(LOSS_WINDOW_CYCLES + 1);

  logic [RUN_BITS-1:0] run;
  logic [OUT_BITS-1:0] outside;
  logic outside_high;
  logic [LOSS_WINDOW_CYCLES-2:0] misses;
  logic [LOSS_WINDOW_CYCLES-1:0] misses_next;
  logic [MISS_BITS-1:0] miss_total;
  logic in_window;

  assign in_window = !vtune_high && !vtune_low;
  assign misses_next = {misses, !phase_ok};

  always_comb begin
    miss_total = '0;
    for (int index = 0; index < LOSS_WINDOW_CYCLES; index++) begin
      miss_total = miss_total + MISS_BITS'(misses_next[index]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run <= '0;
      outside <= '0;
      outside_high <= 1'b0;
      misses <= '0;
      lock_found <= 1'b0;
      loss <= 1'b0;
      step_up <= 1'b0;
      step_down <= 1'b0;
      vtune_warning <= 1'b0;
    end else begin
      lock_found <= 1'b0;
      loss <= 1'b0;
      step_up <= 1'b0;
      step_down <= 1'b0;
      vtune_warning <= locked && !in_window;

      // lock needs phase_ok and vtune inside the window on consecutive cycles
      if (watch && phase_ok && in_window) begin
        if (run == RUN_BITS'(LOCK_CYCLES - 1)) begin
          run <= '0;
          lock_found <= 1'b1;
        end else begin
          run <= run + 1'b1;
        end
      end else begin
        run <= '0;
      end

      // vtune held outside the window steps the band towards it
      if (watch && !in_window && (outside == '0 || outside_high == vtune_high)) begin
        outside_high <= vtune_high;
        if (outside == OUT_BITS'(VTUNE_OUT_CYCLES - 1)) begin
          outside <= '0;
          step_up <= vtune_high;
          step_down <= !vtune_high;
        end else begin
          outside <= outside + 1'b1;
        end
      end else if (watch && !in_window) begin
        outside_high <= vtune_high;
        outside <= OUT_BITS'(1);
      end else begin
        outside <= '0;
      end

      // only phase misses count towards loss of lock
      if (locked) begin
        if (miss_total >= MISS_BITS'(LOSS_MISSES)) begin
          loss <= 1'b1;
          misses <= '0;
        end else begin
          misses <= misses_next[LOSS_WINDOW_CYCLES-2:0];
        end
      end else begin
        misses <= '0;
      end
    end
  end

endmodule
