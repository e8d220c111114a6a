// -----------------------------------------------------------------------------
// logic_tb.sv  Self-checking bench of the correction logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;
  localparam int LATENCY = 6;
  localparam int NDIR = 12;
  localparam int NRAND = 400;
  localparam int NILL = 8;
  localparam int N = NDIR + NRAND + NILL;

  real period_ns, tdec_ns;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [14:0] c;
  logic [7:0] d;

  bilby_correct dut (.clk(clk), .rst_n(rst_n), .c(c), .d(d));

  // ---- stimulus and reference ------------------------------------------------
  // codes[n][k-1] for stages k = 1..7 (2 bits), bit8[n] the final bit
  logic [1:0] codes [N][7];
  logic       bit8  [N];
  int         expect_d [N];
  int failures = 0;
  int reset_unknowns = 0;
  int checked = 0;

  // d = sum (D_k + 1) 2^(7-k) + c8, saturated at 255
  function automatic int ref_word(input int n);
    int s = 0;
    for (int k = 1; k <= 7; k++) s += codes[n][k-1] * (1 << (7 - k));
    s += bit8[n];
    return (s > 255) ? 255 : s;
  endfunction

  initial begin
    int seed;
    seed = 20261222;
    // clock period and decision delay after a phase edge, ns
    if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 40.0;
    if (!$value$plusargs("tdec_ns=%f", tdec_ns)) tdec_ns = 3.0;

    // directed words: all low, all high, and carries rippling from every position
    for (int n = 0; n < NDIR; n++) begin
      for (int k = 0; k < 7; k++) codes[n][k] = 2'b00;
      bit8[n] = 1'b0;
    end
    for (int k = 0; k < 7; k++) codes[1][k] = 2'b10;
    bit8[1] = 1'b1;                                      // 255
    for (int k = 0; k < 7; k++) codes[2][k] = 2'b01;     // 127 + c8
    bit8[2] = 1'b1;                                      // 128: carry through every bit
    for (int m = 3; m < NDIR; m++) begin                 // 01 at stage m-2 over 10s below it
      for (int k = 0; k < 7; k++) codes[m][k] = (k < (m - 3) % 7) ? 2'b01 : 2'b10;
      bit8[m] = m[0];
    end

    // random legal codes
    for (int n = NDIR; n < NDIR + NRAND; n++) begin
      for (int k = 0; k < 7; k++) codes[n][k] = 2'($urandom(seed) % 3);
      bit8[n] = 1'($urandom(seed) % 2);
      seed = seed + 1;
    end

    for (int n = NDIR + NRAND; n < N; n++) begin         // illegal 11 codes: saturate
      for (int k = 0; k < 7; k++) codes[n][k] = (k == n % 7) ? 2'b11 : 2'b10;
      bit8[n] = 1'b1;
    end
    for (int n = 0; n < N; n++) expect_d[n] = ref_word(n);
  end

  // ---- clock and codes -------------------------------------------------------
  // clock: rising edge at n*T
  initial begin
    #0.001;
    forever begin
      clk = 1'b1;
      #(period_ns / 2.0);
      clk = 1'b0;
      #(period_ns / 2.0);
    end
  end

  // codes: unknown until reset is released; then stage k (k = 8 the final bit) shows sample n
  // from (2n+k)*T/2 + TDEC for a whole period
  initial begin
    c = 'x;
    #(3.0 * period_ns);
    c = '0;
    for (int h = 0; h < 2 * N + 8; h++) begin
      #(tdec_ns);
      for (int k = 1; k <= 8; k++) begin
        if ((h - k) >= 0 && ((h - k) % 2) == 0 && ((h - k) / 2) < N) begin
          if (k <= 7) c[2*k-2 +: 2] = codes[(h - k) / 2][k-1];
          else        c[14] = bit8[(h - k) / 2];
        end
      end
      #(period_ns / 2.0 - tdec_ns);
    end
  end

  // reset released a quarter period after the codes become known (sample 0 starts at 3T)
  initial begin
    #(3.0 * period_ns + period_ns / 4.0);
    rst_n = 1'b1;
  end

  // ---- checks ----------------------------------------------------------------
  // every output bit known during reset and after it, read mid-period
  initial begin
    #(period_ns / 2.0);
    for (int i = 0; i < 2 * N + 20; i++) begin
      for (int b = 0; b < 8; b++) if (d[b] !== 1'b0 && d[b] !== 1'b1) reset_unknowns++;
      #(period_ns / 2.0);
    end
  end

  // sample n starts at (3 + n) T; its word is out after rising edge 3 + n + LATENCY, read T/2 later
  initial begin
    #(3.0 * period_ns + LATENCY * period_ns + period_ns / 2.0);
    for (int n = 0; n < N; n++) begin
      checked++;
      if (d !== expect_d[n][7:0]) begin
        failures++;
        if (failures <= 10)
          $display("mismatch: sample %0d d=%0d expected %0d", n, d, expect_d[n]);
      end
      #(period_ns);
    end
    if (checked != N) failures++;
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end
endmodule
