module pll_registers
  import pll_logic_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 reg_write,
  input  logic [3:0]           reg_addr,
  input  logic [7:0]           reg_wdata,
  output logic [7:0]           reg_rdata,

  output logic                 fallback,
  output logic                 bypass,
  output logic                 band_force,
  output logic                 restart,
  output logic [TRIM_BITS-1:0] trim_preset,
  output logic [3:0]           band_preset,
  output logic [3:0]           band_force_code,
  output logic [7:0]           bias_wait,
  output logic [7:0]           trim_settle,
  output logic [7:0]           band_window,
  output logic [7:0]           fine_window,

  input  logic                 locked,
  input  logic                 trim_fail,
  input  logic                 band_fail,
  input  logic                 vtune_warning,
  input  logic                 vtune_high,
  input  logic                 vtune_low,
  input  logic [TRIM_BITS-1:0] trim_code,
  input  logic [3:0]           band_code,
  input  logic                 loss,
  input  state_t               state
);

  logic [7:0] loss_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fallback <= 1'b0;
      bypass <= 1'b0;
      band_force <= 1'b0;
      restart <= 1'b0;
      trim_preset <= TRIM_BITS'(TRIM_PRESET);
      band_preset <= 4'(BAND_PRESET);
      band_force_code <= 4'(BAND_PRESET);
      bias_wait <= 8'(BIAS_WAIT_CYCLES);
      trim_settle <= 8'(TRIM_SETTLE_CYCLES);
      band_window <= 8'(BAND_WINDOW_CYCLES / WINDOW_UNIT_CYCLES);
      fine_window <= 8'(BAND_FINE_WINDOW_CYCLES / WINDOW_UNIT_CYCLES);
    end else begin
      restart <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            fallback <= reg_wdata[0];
            bypass <= reg_wdata[1];
            band_force <= reg_wdata[2];
            restart <= reg_wdata[3];
          end
          ADDR_TRIM_PRESET: trim_preset <= reg_wdata[TRIM_BITS-1:0];
          ADDR_BAND_PRESET: band_preset <= reg_wdata[3:0];
          ADDR_BAND_FORCE:  band_force_code <= reg_wdata[3:0];
          ADDR_BIAS_WAIT:   bias_wait <= reg_wdata;
          ADDR_TRIM_SETTLE: trim_settle <= reg_wdata;
          ADDR_BAND_WINDOW: band_window <= reg_wdata;
          ADDR_FINE_WINDOW: fine_window <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // loss count saturates
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_count <= '0;
    end else if (loss && loss_count != 8'hFF) begin
      loss_count <= loss_count + 8'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        ADDR_CONTROL:     reg_rdata <= {5'd0, band_force, bypass, fallback};
        ADDR_TRIM_PRESET: reg_rdata <= 8'(trim_preset);
        ADDR_BAND_PRESET: reg_rdata <= 8'(band_preset);
        ADDR_BAND_FORCE:  reg_rdata <= 8'(band_force_code);
        ADDR_BIAS_WAIT:   reg_rdata <= bias_wait;
        ADDR_TRIM_SETTLE: reg_rdata <= trim_settle;
        ADDR_BAND_WINDOW: reg_rdata <= band_window;
        ADDR_FINE_WINDOW: reg_rdata <= fine_window;
        ADDR_STATUS:      reg_rdata <= {2'd0, vtune_low, vtune_high, vtune_warning, band_fail, trim_fail, locked};
        ADDR_TRIM_RESULT: reg_rdata <= 8'(trim_code);
        ADDR_BAND_RESULT: reg_rdata <= 8'(band_code);
        ADDR_LOSS_COUNT:  reg_rdata <= loss_count;
        ADDR_STATE:       reg_rdata <= 8'(state);
        default:          reg_rdata <= '0;
      endcase
    end
  end

endmodule
