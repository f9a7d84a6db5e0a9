module pll_trim_search
  import pll_logic_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 load_preset,
  input  logic                 start,
  input  logic                 abort,
  input  logic                 use_preset,
  input  logic [TRIM_BITS-1:0] preset,
  input  logic [7:0]           settle,
  input  logic                 trim_high,
  output logic [TRIM_BITS-1:0] code,
  output logic                 done,
  output logic                 fail
);

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    CHECK_ZERO
  } phase_t;

  phase_t phase;
  logic [2:0] bit_index;
  logic [7:0] wait_count;
  logic [7:0] settle_start;

  // trim_high read at an edge comes from the strobe one cycle earlier, so a
  // setting of N leaves N - 1 cycles for the sense filter after a code change
  assign settle_start = (settle == 8'd0) ? 8'd0 : settle - 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      bit_index <= '0;
      wait_count <= '0;
      code <= TRIM_BITS'(TRIM_PRESET);
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE: begin
            if (start && use_preset) begin
              code <= preset;
              fail <= 1'b0;
              done <= 1'b1;
            end else if (start) begin
              code <= TRIM_BITS'(1) << (TRIM_BITS - 1);
              bit_index <= 3'(TRIM_BITS - 1);
              wait_count <= settle_start;
              fail <= 1'b0;
              phase <= SEARCH;
            end else if (load_preset) begin
              code <= preset;
              fail <= 1'b0;
            end
          end

          // keep a bit while vcm stays above vhalf, so the search ends on the
          // highest code whose error is still positive
          SEARCH: begin
            if (wait_count != 8'd0) begin
              wait_count <= wait_count - 8'd1;
            end else begin
              wait_count <= settle_start;
              if (!trim_high) code[bit_index] <= 1'b0;
              if (bit_index != 3'd0) begin
                code[bit_index-3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
              end else if (trim_high && code == '1) begin
                code <= preset;
                fail <= 1'b1;
                done <= 1'b1;
                phase <= IDLE;
              end else if (!trim_high && code == TRIM_BITS'(1)) begin
                code <= '0;
                phase <= CHECK_ZERO;
              end else begin
                done <= 1'b1;
                phase <= IDLE;
              end
            end
          end

          // every trial was low; code 0 itself has not been seen yet
          CHECK_ZERO: begin
            if (wait_count != 8'd0) begin
              wait_count <= wait_count - 8'd1;
            end else begin
              if (!trim_high) begin
                code <= preset;
                fail <= 1'b1;
              end
              done <= 1'b1;
              phase <= IDLE;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
