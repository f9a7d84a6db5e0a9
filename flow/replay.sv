`timescale 1ps / 1fs

module pll_logic_replay;

  // event times of tests/logic/harness.cpp, so that the netlist sees what the RTL saw
  localparam int INPUTS_PS = 2000;
  localparam int FALL_PS = 5000;
  localparam int PERIOD_PS = 10000;

  logic clk_logic = 1'b1, rst_n = 1'b1, tap100m = 1'b0;
  logic phase_ok = 1'b0, trim_high = 1'b0, vtune_high = 1'b0, vtune_low = 1'b0, reg_write = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  wire [7:0] reg_rdata;
  wire [3:0] band;
  wire [4:0] trim;
  wire en, hold, pump_en, bias_settle, locked;

  pll_logic dut (.*);

  int file, cycles, mismatches;
  bit dumping;
  string stimulus, vcd;

  int line_rst_n, line_phase_ok, line_trim_high, line_vtune_high, line_vtune_low;
  int line_write, line_address, line_data, count;
  int toggles[$];
  int expected[9];

  task automatic advance(input realtime start, input int at);
    #(start + at - $realtime);
  endtask

  task automatic fixed_events(input realtime start, input int limit, inout int done);
    if (done == 0 && INPUTS_PS < limit) begin
      advance(start, INPUTS_PS);
      rst_n = line_rst_n[0];
      phase_ok = line_phase_ok[0];
      trim_high = line_trim_high[0];
      vtune_high = line_vtune_high[0];
      vtune_low = line_vtune_low[0];
      reg_write = line_write[0];
      reg_addr = line_address[3:0];
      reg_wdata = line_data[7:0];
      done = 1;
    end
    if (done == 1 && FALL_PS < limit) begin
      advance(start, FALL_PS);
      clk_logic = 1'b0;
      done = 2;
    end
    if (done == 2 && PERIOD_PS < limit) begin
      advance(start, PERIOD_PS);
      clk_logic = 1'b1;
      done = 3;
    end
  endtask

  initial begin
    realtime origin;
    realtime start;
    int done;
    int value;

    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("vcd=%s", vcd))
      $fatal(1, "replay: +stimulus= and +vcd= are needed");
    file = $fopen(stimulus, "r");
    if (file == 0) $fatal(1, "replay: cannot open %s", stimulus);

    #(PERIOD_PS / 2);
    origin = $realtime;
    while ($fscanf(file, "%d %d %d %d %d %d %d %d %d", line_rst_n, line_phase_ok, line_trim_high,
                   line_vtune_high, line_vtune_low, line_write, line_address, line_data, count) == 9) begin
      toggles.delete();
      for (int index = 0; index < count; index++) begin
        if ($fscanf(file, "%d", value) != 1) $fatal(1, "replay: short line at cycle %0d", cycles);
        toggles.push_back(value);
      end
      foreach (expected[index])
        if ($fscanf(file, "%d", expected[index]) != 1) $fatal(1, "replay: short line at cycle %0d", cycles);

      start = origin + cycles * PERIOD_PS;
      done = 0;
      foreach (toggles[index]) begin
        fixed_events(start, toggles[index], done);
        advance(start, toggles[index]);
        tap100m = ~tap100m;
      end
      fixed_events(start, PERIOD_PS + 1, done);
      #0.5;
      cycles++;

      if ({band, trim, en, hold, pump_en, bias_settle, locked, reg_rdata} !==
          {expected[0][3:0], expected[1][4:0], expected[2][0], expected[3][0], expected[4][0],
           expected[5][0], expected[6][0], expected[7][7:0]}) begin
        mismatches++;
        if (mismatches <= 10)
          $display("replay: cycle %0d gave %0d %0d %b %b %b %b %b %0d, the RTL %0d %0d %0d %0d %0d %0d %0d %0d",
                   cycles, band, trim, en, hold, pump_en, bias_settle, locked, reg_rdata, expected[0], expected[1],
                   expected[2], expected[3], expected[4], expected[5], expected[6], expected[7]);
      end

      // the dump starts half a picosecond after the edge that enters LOCKED
      if (!dumping && expected[6] == 1) begin
        $dumpfile(vcd);
        $dumpvars(0, dut);
        dumping = 1;
        $display("replay: LOCKED from cycle %0d", cycles);
      end
    end
    $fclose(file);

    $display("replay: %0d cycles, %0d mismatches", cycles, mismatches);
    if (cycles == 0 || mismatches != 0 || !dumping) $fatal(1, "replay: the netlist does not follow the RTL");
    $dumpflush;
    $finish;
  end

endmodule
