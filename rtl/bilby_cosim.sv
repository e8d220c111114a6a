// -----------------------------------------------------------------------------
// bilby_cosim.sv  Correction logic as d_cosim sees it
// -----------------------------------------------------------------------------
// ngspice's d_cosim wants one input vector and one output vector. Only the transistor run uses it.

`timescale 1ns / 1ps

module bilby_cosim (
    input  logic [16:0] in,
    output logic [7:0]  out
);
  bilby_correct u_correct (
      .clk  (in[15]),
      .rst_n(in[16]),
      .c    (in[14:0]),
      .d    (out)
  );
endmodule
