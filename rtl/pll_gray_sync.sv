module pll_gray_sync #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] stable;

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = code[WIDTH-1];
    for (int index = WIDTH - 2; index >= 0; index--) begin
      binary[index] = binary[index+1] ^ code[index];
    end
    return binary;
  endfunction

  // two-flop synchroniser into clk_logic
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      stable <= '0;
      count <= '0;
    end else begin
      meta <= gray;
      stable <= meta;
      count <= to_binary(stable);
    end
  end

endmodule
