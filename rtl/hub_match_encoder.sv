// Priority encoder that registers VALID and the lowest matching entry on the falling clock edge.
module hub_match_encoder (
  input  logic        CLK,
  input  logic        RESET_B,
  input  logic [15:0] MATCH,
  output logic        VALID,
  output logic [3:0]  ADDR
);

  logic [3:0] lowest_entry;

  // LOWEST INDEX WINS
  always_comb begin
    lowest_entry = 4'd0;
    for (int entry = 15; entry >= 0; entry--) begin
      if (MATCH[entry]) lowest_entry = 4'(entry);
    end
  end

  // CLK FALL REGISTER
  always_ff @(negedge CLK or negedge RESET_B) begin
    if (!RESET_B) begin
      VALID <= 1'b0;
      ADDR  <= 4'd0;
    end else begin
      VALID <= |MATCH;
      ADDR  <= lowest_entry;
    end
  end

endmodule
