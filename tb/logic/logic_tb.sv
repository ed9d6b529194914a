`timescale 1ns / 1ps
// SAR logic testbench

module logic_tb;
  import sar_pkg::*;

  localparam time PERIOD = 1000;
  localparam time SETTLE = 1;
  localparam time COMPARE_DELAY = 100;
  localparam int CLOCKS = 20;
  localparam int SWEEP_HALF_UNITS = 2200;
  localparam int MESSAGES = 40;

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

  int failures = 0;
  int conversions = 0;

  // Reduce to X on any unknown bit, because Icarus misreads $isunknown of a concatenation in some contexts
  function automatic bit unknown(input logic [127:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGES) $display("FAIL at %0t ns: %s", $time, message);
    if (failures == MESSAGES + 1) $display("further failures are counted, not printed");
  endtask

  // Redundancy of decisions 1 to 11 in units
  function automatic int tolerance(input int decision);
    case (decision)
      1: tolerance = 81;
      2: tolerance = 45;
      3: tolerance = 23;
      4: tolerance = 13;
      5: tolerance = 7;
      6: tolerance = 3;
      7, 8, 9: tolerance = 1;
      default: tolerance = 0;
    endcase
  endfunction

  // Analog core in units of vref/1025 differential, P minus N

  // Step of weight index as its two halves switch
  function automatic int step(input int index);
    return high_half(index) + low_half(index);
  endfunction

  function automatic int side_units();
    int total = weight(0);
    for (int index = 1; index <= 11; index++) total += step(index);
    return total;
  endfunction

  // Fall of the top-plate difference as the bottom plates leave the sampled state
  function automatic int plate_shift();
    int shift = 0;
    for (int index = 1; index <= 11; index++) begin
      if (dnp[index] === 1'b1) shift += high_half(index);
      if (dnn[index] === 1'b1) shift -= high_half(index);
    end
    for (int index = 2; index <= 11; index++) begin
      if (upn_b[index] === 1'b0) shift += low_half(index);
      if (upp_b[index] === 1'b0) shift -= low_half(index);
    end
    return shift;
  endfunction

  real input_units = 0.0;
  real held_units = 0.0;
  int  shift_at_sample = 0;
  int  decision_number = 0;

  function automatic real top_plate();
    return held_units - real'(plate_shift() - shift_at_sample);
  endfunction

  // Hold the input as the switch opens
  always @(negedge smp) begin
    held_units = input_units;
    shift_at_sample = plate_shift();
    decision_number = 0;
  end

  // Comparator, with a decision forced wrong or a fixed pattern on request
  int          force_decision = 0;
  real         residue_forced = 0.0;
  bit          use_pattern = 1'b0;
  logic [11:0] pattern = '0;
  logic [11:0] decisions_given = '0;

  always @(posedge clk_cmp) begin : comparator
    logic decision;
    decision_number++;
    if (unknown({dnp, dnn, upp_b, upn_b})) fail("plate drive unknown at a decision");

    // Decide a tie as P > N, which the ideal staircase's floor assumes
    decision = (top_plate() >= 0.0);
    if (decision_number == force_decision) begin
      residue_forced = top_plate();
      decision = ~decision;
    end
    if (use_pattern && decision_number <= 12) decision = pattern[12 - decision_number];

    if (decision_number <= 12) decisions_given[12 - decision_number] = decision;
    cmp <= #COMPARE_DELAY decision;
  end

  // Reference transfer and residues
  function automatic int ideal_code(input real units);
    int value = int'($floor((units + real'(side_units())) / 2.0));
    if (value < 0) value = 0;
    if (value > CODE_MAX) value = CODE_MAX;
    return value;
  endfunction

  function automatic int pattern_code(input logic [11:0] decisions);
    int sum = 0;
    for (int index = 1; index <= 11; index++)
      if (decisions[index]) sum += step(index);
    return (sum > CODE_MAX) ? CODE_MAX : sum;
  endfunction

  // Top-plate difference at a decision with every earlier decision right
  function automatic real residue_at(input real units, input int decision);
    real residue = units;
    for (int earlier = 1; earlier < decision; earlier++)
      residue += (residue >= 0.0) ? -real'(step(12 - earlier)) : real'(step(12 - earlier));
    return residue;
  endfunction

  // Frame of every conversion
  time last_rise = 0;
  bit  framed = 1'b0;
  time track_start = 0;
  int  compare_clocks = 0;
  time done_rise = 0;
  bit  awaiting_track = 1'b0;
  time release_time = 0;
  logic [9:0]  code_at_done;
  logic [11:0] raw_at_done;

  function automatic bit plates_sampled();
    return dnp === '0 && dnn === '0 && upp_b === '1 && upn_b === '1;
  endfunction

  always @(posedge clk) last_rise = $time;

  always @(negedge rst_n) begin
    framed = 1'b0;
    awaiting_track = 1'b0;
  end

  always @(posedge rst_n) begin
    release_time = $time;
    awaiting_track = 1'b1;
  end

  always @(posedge smp) begin
    if (rst_n !== 1'b1) fail("smp rose in reset");
    if ($time != last_rise) fail("track started off a rising clock edge");
    if (framed && $time - track_start != CLOCKS * PERIOD)
      fail($sformatf("track started %0t ns after the last one", $time - track_start));
    if (awaiting_track) begin
      if ($time - release_time < PERIOD)
        fail($sformatf("first track %0t ns after rst_n rose, before a whole clock", $time - release_time));
      awaiting_track = 1'b0;
    end
    framed = 1'b1;
    track_start = $time;
    compare_clocks = 0;
  end

  always @(negedge smp)
    if (rst_n === 1'b1 && framed && $time - track_start != 6 * PERIOD + PERIOD / 2)
      fail($sformatf("switch opened %0t ns after track start", $time - track_start));

  always @(posedge clk_cmp) begin
    compare_clocks++;
    if (rst_n !== 1'b1 || !framed)
      fail("clk_cmp rose in reset or before the first track");
    else if ($time != last_rise || $time - track_start < 7 * PERIOD || $time - track_start > 18 * PERIOD)
      fail($sformatf("clk_cmp rose %0t ns after track start", $time - track_start));
    if (smp !== 1'b0) fail("clk_cmp rose while tracking");
  end

  always @(negedge clk_cmp)
    if (rst_n === 1'b1 && framed && ($time - track_start) % PERIOD != PERIOD / 2)
      fail($sformatf("clk_cmp fell %0t ns after track start, off the falling clock edge", $time - track_start));

  always @(posedge done) begin
    done_rise = $time;
    if (!framed || $time - track_start != (CLOCKS - 1) * PERIOD)
      fail($sformatf("done rose %0t ns after track start", $time - track_start));
    if (compare_clocks != 12) fail($sformatf("%0d comparator clocks in a conversion", compare_clocks));
    #SETTLE;
    code_at_done = code;
    raw_at_done = raw;
  end

  always @(negedge done)
    if (rst_n === 1'b1 && $time - done_rise != PERIOD)
      fail($sformatf("done high for %0t ns", $time - done_rise));

  // Hold code and raw while done is high
  always @(code or raw)
    if (done === 1'b1 && rst_n === 1'b1 && $time != last_rise) fail("code or raw changed while done was high");

  always @(posedge clk)
    if (done === 1'b1 && rst_n === 1'b1 && (code !== code_at_done || raw !== raw_at_done))
      fail("code or raw changed while done was high");

  // Check the outputs after every clock edge
  always @(clk) begin : each_edge
    #SETTLE;
    if (unknown({smp, smp_b, clk_cmp, dnp, dnn, upp_b, upn_b, code, done, raw}))
      fail($sformatf("unknown output: smp %b smp_b %b clk_cmp %b dnp %b dnn %b upp_b %b upn_b %b code %b done %b raw %b",
                     smp, smp_b, clk_cmp, dnp, dnn, upp_b, upn_b, code, done, raw));
    if (smp_b !== ~smp) fail("smp_b is not the complement of smp");
    if (smp === 1'b1 && !plates_sampled()) fail("bottom plates left the sampled state while tracking");
    if (clk === 1'b1 && done !== (framed && $time - SETTLE - track_start == (CLOCKS - 1) * PERIOD))
      fail($sformatf("done is %b %0t ns after track start", done, $time - SETTLE - track_start));
    if (rst_n === 1'b0) check_reset_state("in reset");
  end

  always @(smp or smp_b) begin
    #0.001;
    if (smp_b !== ~smp) fail("smp_b is not the complement of smp");
  end

  task automatic check_reset_state(input string label);
    if (smp !== 1'b0 || smp_b !== 1'b1 || clk_cmp !== 1'b0 || done !== 1'b0 || !plates_sampled())
      fail($sformatf("%s: not held (smp %b smp_b %b clk_cmp %b done %b dnp %b dnn %b upp_b %b upn_b %b)",
                     label, smp, smp_b, clk_cmp, done, dnp, dnn, upp_b, upn_b));
  endtask

  // Convert one input and check the result
  task automatic convert(input real units, input int forced, input string label, output int code_read);
    input_units = units;
    force_decision = forced;
    @(posedge done);
    #SETTLE;
    conversions++;
    code_read = code;
    if (held_units != units) fail($sformatf("%s: sampled %.1f units", label, held_units));
    if (code !== (use_pattern ? pattern_code(pattern) : ideal_code(units)))
      fail($sformatf("%s: code %0d, expected %0d", label, code, use_pattern ? pattern_code(pattern) : ideal_code(units)));
    if (raw !== decisions_given)
      fail($sformatf("%s: raw %03h, comparator gave %03h", label, raw, decisions_given));
    if (dnp !== raw[11:1] || dnn !== ~raw[11:1] || upn_b !== ~raw[11:2] || upp_b !== raw[11:2])
      fail($sformatf("%s: bottom plates do not hold the decisions", label));
    if (forced != 0 && residue_forced != residue_at(units, forced))
      fail($sformatf("%s: residue %.1f at the forced decision, model %.1f", label, residue_forced, residue_at(units, forced)));
    force_decision = 0;
  endtask

  // Release reset off a clock edge and check that a track follows
  task automatic release_reset(input time phase);
    @(posedge clk);
    #(phase);
    rst_n = 1'b1;
    #(3 * PERIOD);
    if (awaiting_track) fail("no track within three clocks of the release");
  endtask

  int code_read;
  int previous_code;
  int cases;
  bit seen [0:1023];
  int missing;

  initial begin
    $timeformat(-9, 0, "", 0);

    // Assert reset as an event, because a level held from time 0 reaches the
    // registers only at a rising clock edge. The reset test covers that power-up.
    $display("power-up, rst_n low from 1 ns");
    #1 rst_n = 1'b0;
    #(3 * PERIOD + 200);
    release_reset(300);

    $display("fixed comparator patterns");
    use_pattern = 1'b1;
    foreach (seen[index]) seen[index] = 1'b0;
    for (int index = 0; index < 6; index++) begin
      case (index)
        0: pattern = 12'hfff;
        1: pattern = 12'h000;
        2: pattern = 12'ha5a;
        3: pattern = 12'h5a5;
        4: pattern = 12'h001;
        default: pattern = 12'h800;
      endcase
      convert(0.0, 0, $sformatf("pattern %03h", pattern), code_read);
    end
    use_pattern = 1'b0;

    $display("input sweep from %0d to %0d units in half units", -SWEEP_HALF_UNITS / 2, SWEEP_HALF_UNITS / 2);
    previous_code = 0;
    for (int half = -SWEEP_HALF_UNITS; half <= SWEEP_HALF_UNITS; half++) begin
      convert(half / 2.0, 0, $sformatf("%.1f units", half / 2.0), code_read);
      if (code_read < previous_code)
        fail($sformatf("%.1f units: code fell from %0d to %0d", half / 2.0, previous_code, code_read));
      previous_code = code_read;
      if (code_read >= 0 && code_read <= CODE_MAX) seen[code_read] = 1'b1;
      if ((half + SWEEP_HALF_UNITS) % 1000 == 999)
        $display("  %0d inputs converted, %0d failures so far", half + SWEEP_HALF_UNITS + 1, failures);
    end
    missing = 0;
    foreach (seen[index]) if (!seen[index]) missing++;
    if (missing != 0) fail($sformatf("%0d codes never seen in the sweep", missing));

    $display("decisions forced wrong within their redundancy");
    for (int decision = 1; decision <= 11; decision++) begin
      cases = 0;
      // An error of t units flips a decision for residues in [-t, t), ties being taken as P > N
      for (int half = -SWEEP_HALF_UNITS; half <= SWEEP_HALF_UNITS; half++)
        if (residue_at(half / 2.0, decision) >= -tolerance(decision) && residue_at(half / 2.0, decision) < tolerance(decision)) begin
          convert(half / 2.0, decision, $sformatf("decision %0d forced wrong at %.1f units", decision, half / 2.0), code_read);
          cases++;
        end
      $display("  decision %0d: %0d inputs within %0d units, %0d failures so far", decision, cases, tolerance(decision), failures);
      if (tolerance(decision) > 0 && cases == 0) fail($sformatf("no input within the redundancy of decision %0d", decision));
    end

    $display("reset in mid-conversion at every clock");
    for (int clock = 0; clock < CLOCKS; clock++)
      for (int phase = 250; phase < PERIOD; phase += 500) begin
        input_units = 100.5 * clock - 999.0;
        @(posedge smp);
        #(clock * PERIOD + phase);
        rst_n = 1'b0;
        #SETTLE;
        check_reset_state($sformatf("reset in clock %0d", clock));
        #(2 * PERIOD);
        release_reset(130 + 45 * clock + phase / 10);
        convert(-1000.0 + 97.5 * clock, 0, $sformatf("first conversion after a reset in clock %0d", clock), code_read);
        convert(1000.0 - 101.5 * clock, 0, $sformatf("second conversion after a reset in clock %0d", clock), code_read);
      end

    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(12000 * CLOCKS * PERIOD);
    $fatal(1, "logic_tb timed out");
  end

endmodule
