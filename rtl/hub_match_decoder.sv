// Write address decoder that opens one word select while the write pulse is high.
module hub_match_decoder (
  input  logic        WLP,
  input  logic [3:0]  WA,
  output logic [15:0] WS
);

  always_comb begin
    for (int entry = 0; entry < 16; entry++) begin
      WS[entry] = WLP && (WA == 4'(entry));
    end
  end

endmodule
