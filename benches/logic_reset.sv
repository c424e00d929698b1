// Reset test of the macro's logic: no output may stay unknown once RESET_B is asserted.
`timescale 1ns/10ps

module logic_reset;

  // UNKNOWN INPUTS
  // WLP is driven low and every other input starts as X. WS is a plain decode of WLP and WA with no
  // state for RESET_B to clear. In the macro the write pulse opens only while CLK is high, and CLK
  // must be low while PD is high and holds the logic in reset, so WLP is low for the whole reset.
  logic        CLK = 1'bx;
  logic        RESET_B = 1'bx;
  logic        WLP = 1'b0;
  logic [3:0]  WA = 4'bx;
  logic [15:0] MATCH = 16'bx;
  wire  [15:0] WS;
  wire         VALID;
  wire  [3:0]  ADDR;

  hub_match_logic dut (
    .CLK     (CLK),
    .RESET_B (RESET_B),
    .WLP     (WLP),
    .WA      (WA),
    .MATCH   (MATCH),
    .WS      (WS),
    .VALID   (VALID),
    .ADDR    (ADDR)
  );

  // SAMPLING
  int samples = 0;
  int unknowns = 0;

  task automatic sample(input string step);
    logic [20:0] outputs;
    int found;
    outputs = {VALID, ADDR, WS};
    found = 0;
    for (int bit_index = 0; bit_index < 21; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
    end
    samples++;
    unknowns += found;
    if (found > 0) $display("%0d unknown output bits at %t, %s: VALID %b ADDR %b WS %b", found, $realtime, step,
                            VALID, ADDR, WS);
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 0);

    #5 RESET_B = 1'b0;
    #1 sample("reset asserted");

    // clock and match wander while reset is held
    #4 CLK = 1'b1;
    #1 sample("CLK high in reset");
    #4 CLK = 1'b0;
    #1 sample("CLK low in reset");
    #4 CLK = 1'bx;
    MATCH = 16'h0f0f;
    #1 sample("CLK unknown in reset");
    #4 MATCH = 16'bx;
    #1 sample("MATCH unknown in reset");

    // The port table holds CLK low while PD is high and for tWS after, so CLK is driven low before
    // the release. MATCH and WA stay X, because nothing registers until CLK falls.
    #4 CLK = 1'b0;
    #5 RESET_B = 1'b1;
    #1 sample("reset released");
    #4 sample("after release");

    // first search
    #4 CLK = 1'b1;
    #4 MATCH = 16'h0040;
    #1 sample("first search");
    #15 CLK = 1'b0;
    #1 sample("first CLK fall");

    $display("LOGIC_RESET samples=%0d unknown_bits=%0d", samples, unknowns);
    $finish;
  end

  // WATCHDOG
  initial begin
    #1ms $display("logic reset test timed out");
    $fatal(1);
  end

endmodule
