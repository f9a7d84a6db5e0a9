`timescale 1ns / 1ps

module pll_logic_reset_test;

  logic clk_logic = 1'b0;
  logic tap100m = 1'b0;
  logic rst_n = 1'b1;
  logic phase_ok = 1'b0;
  logic trim_high = 1'b0;
  logic vtune_high = 1'b0;
  logic vtune_low = 1'b0;
  logic reg_write = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic en;
  logic hold;
  logic pump_en;
  logic bias_settle;
  logic locked;
  localparam int OUTPUT_COUNT = 8;
  bit unknown [OUTPUT_COUNT + 16];
  int total;

  pll_logic dut (.*);

  always #5 clk_logic = !clk_logic;
  always #5.1 tap100m = !tap100m;

  // each output or read-back counts once, however often it is seen unknown
  task automatic note(input int index, input string name, input logic value_unknown, input string when);
    if (value_unknown) begin
      unknown[index] = 1'b1;
      $display("unknown %s %s", name, when);
    end
  endtask

  task automatic check_outputs(input string when);
    note(0, "band", $isunknown(band), when);
    note(1, "trim", $isunknown(trim), when);
    note(2, "en", $isunknown(en), when);
    note(3, "hold", $isunknown(hold), when);
    note(4, "pump_en", $isunknown(pump_en), when);
    note(5, "bias_settle", $isunknown(bias_settle), when);
    note(6, "locked", $isunknown(locked), when);
    note(7, "reg_rdata", $isunknown(reg_rdata), when);
  endtask

  initial begin
    // the reset is asserted before the first clock edge, so only the
    // asynchronous reset can clear the flops by the first check
    #2 rst_n = 1'b0;
    #1 check_outputs("at the start of reset");
    repeat (4) @(posedge clk_logic);
    #1 check_outputs("during reset");

    // released between edges, then every register read back in turn
    #2 rst_n = 1'b1;
    for (int address = 0; address < 16; address++) begin
      @(negedge clk_logic) reg_addr = 4'(address);
      @(posedge clk_logic) #1;
      note(OUTPUT_COUNT + address, $sformatf("register %0d", address), $isunknown(reg_rdata), "after reset");
      check_outputs($sformatf("after reset, reading address %0d", address));
    end

    total = 0;
    foreach (unknown[index]) total += int'(unknown[index]);
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
