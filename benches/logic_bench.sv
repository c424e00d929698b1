// Self-checking testbench of the macro's logic against a model of its ports.
`timescale 1ns/10ps

module logic_bench;

  localparam time HIGH = 25ns;               // 20 MHz clock
  localparam time LOW = 25ns;
  localparam time SEARCH = 4ns;              // MATCH settles this long after CLK rises
  localparam int RANDOM_CYCLES = 4000;
  localparam logic [31:0] SEED = 32'h5eed_1a7c;

  logic        CLK = 1'b0;
  logic        RESET_B = 1'b1;
  logic        WLP = 1'b0;
  logic [3:0]  WA = 4'd0;
  logic [15:0] MATCH = 16'd0;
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

  // MODEL
  logic       model_valid = 1'b0;
  logic [3:0] model_addr = 4'd0;

  function automatic logic [3:0] lowest_match(input logic [15:0] match);
    for (int entry = 0; entry < 16; entry++) begin
      if (match[entry]) return 4'(entry);
    end
    return 4'd0;
  endfunction

  function automatic logic [15:0] word_select(input logic pulse, input logic [3:0] address);
    return pulse ? 16'd1 << address : 16'd0;
  endfunction

  // CHECKS
  int checks = 0;
  int errors = 0;

  task automatic report(input string step, input string name, input logic [15:0] seen, input logic [15:0] wanted);
    errors++;
    if (errors <= 20) $display("mismatch at %t, %s: %s is %h, model %h", $realtime, step, name, seen, wanted);
  endtask

  // An X or Z on any output fails here, because the model is never unknown.
  task automatic check(input string step);
    logic [15:0] wanted_select;
    wanted_select = word_select(WLP, WA);
    checks++;
    if (WS !== wanted_select) report(step, "WS", WS, wanted_select);
    if (VALID !== model_valid) report(step, "VALID", 16'(VALID), 16'(model_valid));
    if (ADDR !== model_addr) report(step, "ADDR", 16'(ADDR), 16'(model_addr));
  endtask

  // CYCLES
  // MATCH moves only after CLK rises, as in the macro, so VALID and ADDR must hold the previous
  // search until CLK falls.
  task automatic cycle(input logic [15:0] match, input logic write, input logic [3:0] address);
    CLK = 1'b1;
    #1 check("CLK rise");
    WA = address;
    WLP = write;
    #1 check("write pulse");
    #(SEARCH - 2ns) MATCH = match;
    #1 check("MATCH settled");
    WLP = 1'b0;
    #1 check("pulse end");
    #(HIGH - SEARCH - 3ns) check("before CLK fall");
    #1 clock_fall();
    #(LOW - 1ns);
  endtask

  task automatic clock_fall;
    CLK = 1'b0;
    if (RESET_B) begin
      model_valid = |MATCH;
      model_addr = lowest_match(MATCH);
    end
    #1 check("CLK fall");
  endtask

  task automatic search(input logic [15:0] match);
    cycle(match, 1'b0, 4'd0);
  endtask

  task automatic set_reset(input logic level);
    RESET_B = level;
    if (!level) begin
      model_valid = 1'b0;
      model_addr = 4'd0;
    end
    #1 check(level ? "reset release" : "reset assert");
  endtask

  // RANDOM SOURCE
  logic [31:0] state = SEED;

  task automatic draw(output logic [31:0] value);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    value = state;
  endtask

  // STIMULUS
  logic [31:0] first, second, third;
  logic [15:0] match;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #5 set_reset(1'b0);
    #5 set_reset(1'b1);

    // no match, then every entry alone
    search(16'h0000);
    search(16'h0000);
    for (int entry = 0; entry < 16; entry++) begin
      search(16'd1 << entry);
      search(16'h0000);
    end

    // entries 0 and 15, all 16, adjacent pairs, upper runs
    search(16'h8001);
    search(16'hffff);
    for (int entry = 0; entry < 15; entry++) search(16'd3 << entry);
    for (int entry = 15; entry > 0; entry--) search(16'hffff << entry);

    // word selects with the pulse low and high
    for (int address = 0; address < 16; address++) begin
      WLP = 1'b0;
      WA = 4'(address);
      #1 check("WLP low");
    end
    for (int address = 0; address < 16; address++) begin
      WLP = 1'b1;
      WA = 4'(address);
      #1 check("WLP high");
    end
    WLP = 1'b0;
    #1 check("WLP low");
    for (int address = 0; address < 16; address++) cycle(16'd1 << (15 - address), 1'b1, 4'(address));

    // reset in the middle of a run, with CLK high and then low
    search(16'h0120);
    CLK = 1'b1;
    #5 set_reset(1'b0);
    #4 MATCH = 16'h0400;
    #1 check("reset held");
    #(HIGH - 11ns) clock_fall();
    #(LOW - 1ns);
    search(16'h0002);
    CLK = 1'b1;
    #10 set_reset(1'b1);
    #(HIGH - 11ns) clock_fall();
    #(LOW - 1ns);
    search(16'h0800);
    #10 set_reset(1'b0);
    search(16'h0010);
    #10 set_reset(1'b1);
    search(16'h0010);

    // random searches and writes
    for (int step = 0; step < RANDOM_CYCLES; step++) begin
      draw(first);
      draw(second);
      draw(third);
      case (first[1:0])
        2'd0: match = second[15:0] & third[15:0] & second[31:16];
        2'd1: match = second[15:0];
        2'd2: match = 16'd1 << second[3:0];
        2'd3: match = first[2] ? 16'h0000 : third[31:16] & second[31:16];
      endcase
      cycle(match, first[8], third[3:0]);
    end

    $display("LOGIC_BENCH checks=%0d errors=%0d", checks, errors);
    $finish;
  end

  // WATCHDOG
  initial begin
    #10ms $display("logic bench timed out");
    $fatal(1);
  end

endmodule
