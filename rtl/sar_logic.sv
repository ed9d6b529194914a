// SAR control and DAC switching

module sar_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  output logic        smp,
  output logic        smp_b,
  output logic        clk_cmp,
  output logic [11:1] dnp,
  output logic [11:1] dnn,
  output logic [11:2] upp_b,
  output logic [11:2] upn_b,
  output logic [9:0]  code,
  output logic        done,
  output logic [11:0] raw
);

  // Clock numbers within a conversion
  localparam logic [4:0] TRACK_LAST = 5'd6;
  localparam logic [4:0] DECISION_FIRST = 5'd7;
  localparam logic [4:0] STEP_LAST = 5'd17;
  localparam logic [4:0] DECISION_LAST = 5'd18;
  localparam logic [4:0] CLOCK_LAST = 5'd19;

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [4:0]  clock_count;
  logic        track;
  logic        track_end;
  logic        compare_enable;
  logic [11:1] decision_p;
  logic [11:1] decision_n;
  logic        decision_last;
  logic [10:0] decision_sum;
  logic [9:0]  code_held;
  logic [11:0] raw_held;
  logic        done_held;

  // Synchronize reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Count clocks, idle at the last clock in reset
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                    clock_count <= CLOCK_LAST;
    else if (clock_count == CLOCK_LAST) clock_count <= 5'd0;
    else                             clock_count <= clock_count + 5'd1;

  // Track from clock 0 to the falling edge in clock 6
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) track <= 1'b0;
    else          track <= (clock_count == CLOCK_LAST) || (clock_count < TRACK_LAST);

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) track_end <= 1'b0;
    else          track_end <= (clock_count == TRACK_LAST);

  // Every output is gated with rst_n as well. A reset held low from power-up gives
  // the registers no reset edge, and the gate forces known outputs until their
  // first clock edge clears them. The registers leave reset through the
  // synchroniser, two clocks after rst_n rises, so the gate never cuts a pulse
  // on release.
  assign smp   = track & ~track_end & rst_n;
  assign smp_b = ~smp;

  // Gate the comparator clock with an enable that changes while clk is low
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) compare_enable <= 1'b0;
    else          compare_enable <= (clock_count >= TRACK_LAST) && (clock_count < DECISION_LAST);

  assign clk_cmp = clk & compare_enable & rst_n;

  // Take decisions on the falling edge
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      decision_p    <= '0;
      decision_n    <= '0;
      decision_last <= 1'b0;
    end else if (clock_count == 5'd0) begin
      decision_p    <= '0;
      decision_n    <= '0;
      decision_last <= 1'b0;
    end else if (clock_count >= DECISION_FIRST && clock_count <= STEP_LAST) begin
      decision_p[5'd18 - clock_count] <= cmp;
      decision_n[5'd18 - clock_count] <= ~cmp;
    end else if (clock_count == DECISION_LAST) begin
      decision_last <= cmp;
    end

  // Drive the bottom plates, sampled state while tracking
  assign dnp   = decision_p & {11{~track & rst_n}};
  assign dnn   = decision_n & {11{~track & rst_n}};
  assign upn_b = ~dnp[11:2];
  assign upp_b = ~dnn[11:2];

  // Weigh the decisions
  always_comb begin
    decision_sum = '0;
    for (int index = 1; index <= 11; index++)
      if (decision_p[index])
        decision_sum = decision_sum + 11'(sar_pkg::weight(index));
  end

  // Register the result in clock 19
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code_held <= '0;
      raw_held  <= '0;
      done_held <= 1'b0;
    end else begin
      done_held <= (clock_count == DECISION_LAST);
      if (clock_count == DECISION_LAST) begin
        code_held <= (decision_sum > 11'(sar_pkg::CODE_MAX)) ? 10'(sar_pkg::CODE_MAX) : decision_sum[9:0];
        raw_held  <= {decision_p, decision_last};
      end
    end

  assign code = code_held & {10{rst_n}};
  assign raw  = raw_held & {12{rst_n}};
  assign done = done_held & rst_n;

endmodule
