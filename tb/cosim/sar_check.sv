`timescale 1ns / 1ps
// SAR logic check

module sar_check;
  import sar_pkg::*;

  localparam time PERIOD = 1000;
  localparam time COMPARE_DELAY = 50;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp = 1'b0;
  logic        smp, smp_b, clk_cmp, done;
  logic [11:1] dnp, dnn;
  logic [11:2] upp_b, upn_b;
  logic [9:0]  code;
  logic [11:0] raw;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int errors = 0;
  int conversions = 0;
  int decision_count = 0;

  // Comparator stimulus
  bit         use_pattern = 1'b0;
  logic [11:0] pattern = '0;
  int         input_units = 0;

  task automatic fail(input string message);
    errors++;
    if (errors <= 20) $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // Weigh the top-plate difference from the plate drives, in units
  function automatic int top_plate();
    int difference = input_units;
    for (int index = 1; index <= 11; index++) begin
      if (dnp[index]) difference -= high_half(index);
      if (dnn[index]) difference += high_half(index);
      if (index >= 2 && !upn_b[index]) difference -= low_half(index);
      if (index >= 2 && !upp_b[index]) difference += low_half(index);
    end
    return difference;
  endfunction

  // Decide on the rising edge of clk_cmp
  always @(posedge clk_cmp) begin
    decision_count++;
    if (use_pattern) cmp <= #COMPARE_DELAY pattern[12 - decision_count];
    else             cmp <= #COMPARE_DELAY (top_plate() >= 0);
  end

  // Expected decisions: tie goes to 1
  function automatic logic [11:0] expected_raw(input int units);
    int residue = units;
    logic [11:0] decisions;
    for (int step = 1; step <= 12; step++) begin
      decisions[12 - step] = (residue >= 0);
      if (step <= 11) residue += decisions[12 - step] ? -int'(weight(12 - step)) : int'(weight(12 - step));
    end
    return decisions;
  endfunction

  function automatic int code_of(input logic [11:0] decisions);
    int sum = 0;
    for (int index = 1; index <= 11; index++)
      if (decisions[index]) sum += weight(index);
    return (sum > CODE_MAX) ? CODE_MAX : sum;
  endfunction

  function automatic int ideal_code(input int units);
    int value = (units + 1025) >>> 1;
    if (value < 0) value = 0;
    if (value > CODE_MAX) value = CODE_MAX;
    return value;
  endfunction

  // Check the frame of one conversion from the rising edge of smp
  time track_start = 0;
  int  done_clocks = 0;

  always @(posedge smp) begin
    track_start = $time;
    decision_count = 0;
    #1;
    if (dnp !== '0 || dnn !== '0 || upp_b !== '1 || upn_b !== '1)
      fail("bottom plates not sampled at track start");
  end

  always @(negedge smp)
    if (rst_n && $time - track_start != 6 * PERIOD + PERIOD / 2)
      fail($sformatf("switch opened %0t ns after track start", $time - track_start));

  time offset;

  always @(posedge clk_cmp) begin
    offset = $time - track_start;
    if (offset < 7 * PERIOD || offset > 18 * PERIOD || offset % PERIOD != 0)
      fail($sformatf("clk_cmp rose %0t ns after track start", offset));
    if (smp) fail("clk_cmp rose while tracking");
  end

  always @(negedge clk_cmp)
    if (rst_n && ($time - track_start) % PERIOD != PERIOD / 2)
      fail("clk_cmp fell off the clock's falling edge");

  always @(posedge done)
    if ($time - track_start != 19 * PERIOD)
      fail($sformatf("done rose %0t ns after track start", $time - track_start));

  always @(posedge clk) begin
    #1;
    if (done) done_clocks++;
    if (rst_n && dut.reset_n && (^{smp, smp_b, clk_cmp, dnp, dnn, upp_b, upn_b, code, done, raw} === 1'bx))
      fail($sformatf("unknown output %b %b %b %b %b %b %b %b %b %b", smp, smp_b, clk_cmp, dnp, dnn, upp_b, upn_b, code, done, raw));
    if (smp === smp_b) fail("smp_b is not the complement of smp");
  end

  // Run one conversion and compare its result
  task automatic convert(input logic [11:0] want_raw, input int want_code, input string label);
    @(posedge done);
    @(negedge clk);
    conversions++;
    if (raw !== want_raw || code !== want_code)
      fail($sformatf("%s: code %0d raw %03h, expected %0d %03h", label, code, raw, want_code, want_raw));
    if (dnp !== want_raw[11:1] || dnn !== ~want_raw[11:1] || upn_b !== ~want_raw[11:2] || upp_b !== want_raw[11:2])
      fail($sformatf("%s: bottom plates do not hold the decisions", label));
    @(posedge clk);
    #1;
    if (done) fail($sformatf("%s: done longer than one clock", label));
  endtask

  task automatic check_reset_state(input string label);
    if (smp !== 1'b0 || smp_b !== 1'b1 || clk_cmp !== 1'b0 || done !== 1'b0 ||
        dnp !== '0 || dnn !== '0 || upp_b !== '1 || upn_b !== '1 || code !== '0 || raw !== '0)
      fail($sformatf("%s: outputs not in the reset state", label));
  endtask

  time release_time;

  initial begin
    $timeformat(-9, 0, "", 0);
    $display("sar_check: reset and power-up");

    // Assert reset as an event, because an initial value would not trigger the flops
    #1 rst_n = 1'b0;
    #2;
    check_reset_state("reset at start");
    #(2 * PERIOD + 300);
    check_reset_state("reset with the clock running");
    release_time = $time;
    rst_n = 1'b1;
    @(posedge smp);
    if ($time - release_time < PERIOD)
      fail("first track started before rst_n was high for a whole clock");
    if ($time - release_time > 3 * PERIOD)
      fail("first track started late");

    $display("sar_check: fixed patterns");
    use_pattern = 1'b1;
    pattern = 12'hfff;
    convert(12'hfff, 1023, "all ones");
    pattern = 12'h000;
    convert(12'h000, 0, "all zeros");
    pattern = 12'ha5a;
    convert(12'ha5a, code_of(12'ha5a), "pattern a5a");
    pattern = 12'h001;
    convert(12'h001, 0, "half-LSB only");
    pattern = 12'h800;
    convert(12'h800, 472, "first decision only");

    $display("sar_check: input sweep from -1030 to 1030 units");
    use_pattern = 1'b0;
    for (int units = -1030; units <= 1030; units++) begin
      input_units = units;
      if (code_of(expected_raw(units)) != ideal_code(units))
        fail($sformatf("model: %0d units gives %0d, ideal %0d", units, code_of(expected_raw(units)), ideal_code(units)));
      convert(expected_raw(units), ideal_code(units), $sformatf("%0d units", units));
    end

    $display("sar_check: reset in mid-conversion");
    @(posedge smp);
    done_clocks = 0;
    repeat (12) @(posedge clk);
    #300;
    rst_n = 1'b0;
    #1;
    check_reset_state("reset in mid-conversion");
    #(5 * PERIOD);
    check_reset_state("held in reset");
    if (done_clocks != 0) fail("done after an abandoned conversion");
    rst_n = 1'b1;
    input_units = 300;
    convert(expected_raw(300), 662, "after reset, 300 units");
    input_units = -417;
    convert(expected_raw(-417), 304, "after reset, -417 units");

    $display("sar_check: conversions = %0d", conversions);
    $display("sar_check: errors = %0d", errors);
    if (errors != 0) $fatal(1, "sar_check failed");
    $display("sar_check: passed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #(3000 * 20 * PERIOD);
    $fatal(1, "sar_check timed out");
  end

endmodule
