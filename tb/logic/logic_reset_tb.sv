`timescale 1ns / 1ps
// SAR logic reset test

module reset_case #(
  parameter       LABEL = "",
  parameter logic CLOCK_START = 1'b0,
  parameter logic RESET_START = 1'b0,
  parameter time  ASSERT_AT = 0,
  parameter time  PHASE = 300
);

  localparam time PERIOD = 1000;
  localparam time SETTLE = 1;
  localparam time COMPARE_DELAY = 100;
  localparam int  MESSAGES = 5;

  // Power-up values only, so no event announces them
  logic        clk = CLOCK_START;
  logic        rst_n = RESET_START;
  logic        cmp;
  logic        smp, smp_b, clk_cmp, done;
  logic [11:1] dnp, dnn;
  logic [11:2] upp_b, upn_b;
  logic [9:0]  code;
  logic [11:0] raw;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Latch state unknown until its first decision, then pseudo-random decisions
  logic [15:0] lfsr = 16'hace1;

  always @(posedge clk_cmp) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp <= #COMPARE_DELAY lfsr[0];
  end

  int  checks = 0;
  int  unknowns = 0;
  bit  armed = (RESET_START === 1'b0);
  bit  finished = 1'b0;

  // Reduce to X on any unknown bit, because Icarus misreads $isunknown of a concatenation in some contexts
  function automatic bit unknown(input logic [127:0] value);
    return (^value) === 1'bx;
  endfunction

  logic [67:0] outputs;
  logic [67:0] previous;

  assign outputs = {smp, smp_b, clk_cmp, dnp, dnn, upp_b, upn_b, code, done, raw};

  function automatic bit turned_unknown(input logic [67:0] old_value, input logic [67:0] new_value);
    for (int index = 0; index < 68; index++)
      if ((new_value[index] === 1'bx || new_value[index] === 1'bz) && old_value[index] !== 1'bx && old_value[index] !== 1'bz)
        return 1'b1;
    return 1'b0;
  endfunction

  task automatic report(input string event_name);
    unknowns++;
    if (unknowns <= MESSAGES)
      $display("UNKNOWN %s, %s at %0t ns: smp %b smp_b %b clk_cmp %b dnp %b dnn %b upp_b %b upn_b %b code %b done %b raw %b",
               LABEL, event_name, $time, smp, smp_b, clk_cmp, dnp, dnn, upp_b, upn_b, code, done, raw);
  endtask

  task automatic look(input string event_name);
    checks++;
    if (unknown(outputs)) report(event_name);
  endtask

  // Settled outputs after every clock edge and every reset edge
  always @(clk) begin : edge_check
    bit rising;
    rising = (clk === 1'b1);
    #SETTLE;
    if (armed && !finished) look(rising ? "after a rising clock edge" : "after a falling clock edge");
  end

  always @(rst_n) begin : reset_check
    if (rst_n === 1'b0) armed = 1'b1;
    #SETTLE;
    if (armed && !finished) look("after an rst_n edge");
  end

  // Any output bit that turns unknown, even for no time
  initial #0.001 previous = outputs;

  always @(outputs) begin
    if (armed && !finished) begin
      checks++;
      if (turned_unknown(previous, outputs)) report("turned unknown");
    end
    previous = outputs;
  end

  // Release off a clock edge, then let conversions finish
  task automatic release_reset(input time phase, input int conversions);
    @(posedge clk);
    #(phase);
    rst_n = 1'b1;
    repeat (conversions) @(posedge done);
  endtask

  initial begin
    if (RESET_START !== 1'b0) #(ASSERT_AT) rst_n = 1'b0;
    #(3 * PERIOD);
    release_reset(PHASE, 3);

    // Reset at every clock of a conversion, on both clock phases
    for (int clock = 0; clock < 20; clock++) begin
      @(posedge smp);
      #(clock * PERIOD + PHASE + 500 * (clock % 2));
      rst_n = 1'b0;
      #(2 * PERIOD);
      release_reset((PHASE + 37 * clock) % PERIOD + 1, 1);
    end
    finished = 1'b1;
    $display("%s: %0d checks, %0d with an unknown output", LABEL, checks, unknowns);
  end

endmodule

module logic_reset_tb;

  reset_case #(.LABEL("power-up, clock low, rst_n low from time 0"), .CLOCK_START(1'b0), .PHASE(300)) clock_low ();
  reset_case #(.LABEL("power-up, clock high, rst_n low from time 0"), .CLOCK_START(1'b1), .PHASE(700)) clock_high ();
  reset_case #(.LABEL("power-up, clock high, rst_n unknown until it falls at 200 ns"),
               .CLOCK_START(1'b1), .RESET_START(1'bx), .ASSERT_AT(200), .PHASE(450)) reset_falls ();
  reset_case #(.LABEL("rst_n high at power-up, asserted at 4200 ns"),
               .CLOCK_START(1'b0), .RESET_START(1'b1), .ASSERT_AT(4200), .PHASE(150)) late_reset ();

  initial begin
    $timeformat(-9, 0, "", 0);
    $display("reset test: four power-ups, then a reset in every clock of a conversion");
    wait (clock_low.finished && clock_high.finished && reset_falls.finished && late_reset.finished);
    $display("checks = %0d", clock_low.checks + clock_high.checks + reset_falls.checks + late_reset.checks);
    $display("unknown_after_reset = %0d", clock_low.unknowns + clock_high.unknowns + reset_falls.unknowns + late_reset.unknowns);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(1000 * 1000 * 1000);
    $fatal(1, "logic_reset_tb timed out");
  end

endmodule
