`timescale 1ps / 1ps
// SAR logic co-simulation wrapper

// The outputs are split in three vectors because the Icarus shim of d_cosim
// carries at most 32 bits a port. Each vector lists its bits in the order of the
// subcircuit ports, and d_cosim takes the top bit of a vector first.
module sar_cosim (
  input  logic [2:0]  inputs,
  output logic [24:0] plates,
  output logic [19:0] steps,
  output logic [22:0] result
);

  logic        smp, smp_b, clk_cmp, done;
  logic [11:1] dnp, dnn;
  logic [11:2] upp_b, upn_b;
  logic [9:0]  code;
  logic [11:0] raw;

  sar_logic core (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .cmp    (inputs[0]),
    .smp    (smp),
    .smp_b  (smp_b),
    .clk_cmp(clk_cmp),
    .dnp    (dnp),
    .dnn    (dnn),
    .upp_b  (upp_b),
    .upn_b  (upn_b),
    .code   (code),
    .done   (done),
    .raw    (raw)
  );

  logic [24:0] plate_levels;
  logic [19:0] step_levels;

  // Reverse the buses so that index 1 or 0 comes first
  always_comb begin
    plate_levels[24:22] = {smp, smp_b, clk_cmp};
    for (int index = 1; index <= 11; index++) begin
      plate_levels[22 - index] = dnp[index];
      plate_levels[11 - index] = dnn[index];
    end
    for (int index = 2; index <= 11; index++) begin
      step_levels[21 - index] = upp_b[index];
      step_levels[11 - index] = upn_b[index];
    end
    for (int index = 0; index <= 9; index++)
      result[22 - index] = code[index];
    result[12] = done;
    for (int index = 0; index <= 11; index++)
      result[11 - index] = raw[index];
  end

  // Invert the core-facing bits, the kit inverter in front of the core restores them
  assign plates = ~plate_levels;
  assign steps  = ~step_levels;

endmodule
