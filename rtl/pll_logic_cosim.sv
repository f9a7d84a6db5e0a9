module pll_logic_cosim (
  input  logic [19:0] inputs,
  output logic [21:0] outputs
);

  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic en;
  logic hold;
  logic pump_en;
  logic bias_settle;
  logic locked;

  // d_cosim takes bit 19 of inputs first and gives bit 21 of outputs first
  pll_logic logic_core (
    .clk_logic(inputs[19]),
    .rst_n(inputs[18]),
    .tap100m(inputs[17]),
    .phase_ok(inputs[16]),
    .trim_high(inputs[15]),
    .vtune_high(inputs[14]),
    .vtune_low(inputs[13]),
    .reg_write(inputs[12]),
    .reg_addr(inputs[11:8]),
    .reg_wdata(inputs[7:0]),
    .reg_rdata,
    .band,
    .trim,
    .en,
    .hold,
    .pump_en,
    .bias_settle,
    .locked
  );

  assign outputs = {band, trim, en, hold, pump_en, bias_settle, locked, reg_rdata};

endmodule
