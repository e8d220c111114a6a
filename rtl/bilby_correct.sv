// -----------------------------------------------------------------------------
// bilby_correct.sv  Delay alignment and digital correction
// -----------------------------------------------------------------------------
// d = sum_k (D_k + 1) * 2^(7-k) + c8, where c[2k-1:2k-2] is stage k's code, read as D_k + 1, and
// c[14] is the final bit. The latency is 6 periods, fixed.

`timescale 1ns / 1ps

module bilby_correct (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] c,
    output logic [7:0]  d
);
  localparam int LATENCY = 6;

  // ---- capture ---------------------------------------------------------------
  // Capture banks: odd stages (1, 3, 5, 7) on the rising edge, even stages (2, 4, 6) and the final
  // bit on the falling edge, then into the rising-edge domain half a period later.
  logic [1:0] odd_q [4];   // odd_q[i] = stage 2i+1
  logic [1:0] even_n [3];  // even_n[i] = stage 2i+2, falling-edge capture
  logic       c8_n;
  logic [1:0] even_q [3];
  logic       c8_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 4; i++) odd_q[i] <= '0;
    end else begin
      for (int i = 0; i < 4; i++) odd_q[i] <= c[4*i +: 2];
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 3; i++) even_n[i] <= '0;
      c8_n <= 1'b0;
    end else begin
      for (int i = 0; i < 3; i++) even_n[i] <= c[4*i+2 +: 2];
      c8_n <= c[14];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 3; i++) even_q[i] <= '0;
      c8_q <= 1'b0;
    end else begin
      for (int i = 0; i < 3; i++) even_q[i] <= even_n[i];
      c8_q <= c8_n;
    end
  end

  // ---- alignment -------------------------------------------------------------
  // After rising edge 5 of a sample: c8_q holds its final bit; stage 7 (odd_q[3]) and
  // stage 6 (even_q[2]) were captured one edge earlier, stages 5 and 4 two, 3 and 2 three, 1 four.
  // Stage k therefore waits (9 - k) / 2 edges (rounded down) in a delay line.
  logic [1:0] s1_d [4];  // stage 1, 4 edges
  logic [1:0] s2_d [3];  // stage 2, 3 edges
  logic [1:0] s3_d [3];  // stage 3, 3 edges
  logic [1:0] s4_d [2];  // stage 4, 2 edges
  logic [1:0] s5_d [2];  // stage 5, 2 edges
  logic [1:0] s6_d;      // stage 6, 1 edge
  logic [1:0] s7_d;      // stage 7, 1 edge

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 4; i++) s1_d[i] <= '0;
      for (int i = 0; i < 3; i++) begin
        s2_d[i] <= '0;
        s3_d[i] <= '0;
      end
      for (int i = 0; i < 2; i++) begin
        s4_d[i] <= '0;
        s5_d[i] <= '0;
      end
      s6_d <= '0;
      s7_d <= '0;
    end else begin
      s1_d[0] <= odd_q[0];
      s2_d[0] <= even_q[0];
      s3_d[0] <= odd_q[1];
      s4_d[0] <= even_q[1];
      s5_d[0] <= odd_q[2];
      for (int i = 1; i < 4; i++) s1_d[i] <= s1_d[i-1];
      for (int i = 1; i < 3; i++) begin
        s2_d[i] <= s2_d[i-1];
        s3_d[i] <= s3_d[i-1];
      end
      s4_d[1] <= s4_d[0];
      s5_d[1] <= s5_d[0];
      s6_d <= even_q[2];
      s7_d <= odd_q[3];
    end
  end

  // ---- sum -------------------------------------------------------------------
  // After edge 5 every term below belongs to the same input sample. A code of 11 never leaves a
  // stage; should one arrive, d holds at 255 rather than wrapping.
  logic [8:0] sum;
  always_comb begin
    sum = {1'b0, s1_d[3], 6'b0}
        + {2'b0, s2_d[2], 5'b0}
        + {3'b0, s3_d[2], 4'b0}
        + {4'b0, s4_d[1], 3'b0}
        + {5'b0, s5_d[1], 2'b0}
        + {6'b0, s6_d, 1'b0}
        + {7'b0, s7_d}
        + {8'b0, c8_q};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) d <= '0;
    else        d <= sum[8] ? 8'hff : sum[7:0];
  end
endmodule
