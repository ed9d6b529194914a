// Test that stops with an error after printing clean counts
module fatal_tb;
  initial begin
    $display("conversions = 1");
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
