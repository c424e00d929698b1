// Standard-cell logic of the macro: the write decoder and the registered priority encoder.
module hub_match_logic (
  input  logic        CLK,
  input  logic        RESET_B,
  input  logic        WLP,
  input  logic [3:0]  WA,
  input  logic [15:0] MATCH,
  output logic [15:0] WS,
  output logic        VALID,
  output logic [3:0]  ADDR
);

  hub_match_decoder decoder (
    .WLP (WLP),
    .WA  (WA),
    .WS  (WS)
  );

  hub_match_encoder encoder (
    .CLK     (CLK),
    .RESET_B (RESET_B),
    .MATCH   (MATCH),
    .VALID   (VALID),
    .ADDR    (ADDR)
  );

endmodule
