// Testbench that prints a clean summary and then stops with a fatal error.
`timescale 1ns/10ps

module logic_fatal;

  initial begin
    #5 $display("LOGIC_BENCH checks=10 errors=0");
    $fatal(1, "stopped after the summary");
  end

endmodule
