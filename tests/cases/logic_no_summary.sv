// Testbench that runs the logic and finishes without its summary line.
`timescale 1ns/10ps

module logic_no_summary;

  logic        CLK = 1'b0;
  logic        RESET_B = 1'b1;
  logic        WLP = 1'b0;
  logic [3:0]  WA = 4'd0;
  logic [15:0] MATCH = 16'd0;
  wire  [15:0] WS;
  wire         VALID;
  wire  [3:0]  ADDR;

  hub_match_logic dut (.*);

  initial begin
    #1 RESET_B = 1'b0;
    #4 RESET_B = 1'b1;
    #5 CLK = 1'b1;
    #5 CLK = 1'b0;
    $display("VALID %b ADDR %h", VALID, ADDR);
    $finish;
  end

endmodule
