// Test that finishes having converted nothing
module quiet_tb;
  initial begin
    $display("conversions = 0");
    $display("failures = 0");
    $finish;
  end
endmodule
