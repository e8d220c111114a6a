// ------------------------------------------------------------------------------
// tb_model.sv  Model testbench through the correction logic
// ------------------------------------------------------------------------------
// Stage k decides sample n at (2n + k) T/2 + TDEC. Every output word is checked against the
// transfer formula on the model's own codes (word_mismatches).

`timescale 1ns / 1ps

module tb_model;
  localparam int LATENCY = 6;
  localparam real TDEC = 3.0;
  localparam int NMAX = 65536;

  bilby_pipeline model ();

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [14:0] c = '0;
  logic [7:0] d;
  bilby_correct dut (.clk(clk), .rst_n(rst_n), .c(c), .d(d));

  logic [14:0] codes [NMAX];
  integer n_samples;
  real period_ns;
  integer word_mismatches = 0;

  function automatic integer formula(input logic [14:0] cw);
    integer s = 0;
    for (int k = 1; k <= 7; k++) s += cw[2*k-2 +: 2] * (1 << (7 - k));
    s += cw[14];
    return (s > 255) ? 255 : s;
  endfunction

  initial begin
    string params, out, vinfile;
    integer noise, seed, fd, r, m;
    real ampl, fs, vin, slope, pi;
    pi = 3.141592653589793;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "tb_model: +params missing");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_model: +out missing");
    if (!$value$plusargs("noise=%d", noise)) $fatal(1, "tb_model: +noise missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("fs=%f", fs)) fs = 25.0e6;
    period_ns = 1.0e9 / fs;
    model.load(params, noise, seed);
    if ($test$plusargs("tone")) begin
      if (!$value$plusargs("n=%d", n_samples)) $fatal(1, "tb_model: +n missing");
      if (!$value$plusargs("m=%d", m)) $fatal(1, "tb_model: +m missing");
      if (!$value$plusargs("ampl=%f", ampl)) $fatal(1, "tb_model: +ampl missing");
      for (int n = 0; n < n_samples; n++) begin
        vin = ampl * $sin(2.0 * pi * m * n / n_samples + 0.3);
        slope = ampl * 2.0 * pi * m * fs / n_samples * $cos(2.0 * pi * m * n / n_samples + 0.3);
        codes[n] = model.convert(vin, slope);
      end
    end else begin
      if (!$value$plusargs("vin=%s", vinfile)) $fatal(1, "tb_model: +tone or +vin needed");
      fd = $fopen(vinfile, "r");
      if (fd == 0) $fatal(1, "tb_model: cannot open %s", vinfile);
      n_samples = 0;
      while (!$feof(fd)) begin
        r = $fscanf(fd, "%f %f\n", vin, slope);
        if (r != 2) $fatal(1, "tb_model: garbled line %0d of %s", n_samples + 1, vinfile);
        codes[n_samples] = model.convert(vin, slope);
        n_samples++;
      end
      $fclose(fd);
    end
    if (n_samples < 1 || n_samples > NMAX) $fatal(1, "tb_model: %0d samples", n_samples);
    // drive the logic: reset for 2 periods, sample 0 starts at 3T
    fork
      begin
        #(3.0 * period_ns + period_ns / 4.0);
        rst_n = 1'b1;
      end
      begin
        #0.001;
        forever begin
          clk = 1'b1;
          #(period_ns / 2.0);
          clk = 1'b0;
          #(period_ns / 2.0);
        end
      end
      begin
        #(3.0 * period_ns);
        for (int hh = 0; hh < 2 * n_samples + 8; hh++) begin
          #(TDEC);
          for (int k = 1; k <= 8; k++)
            if ((hh - k) >= 0 && ((hh - k) % 2) == 0 && ((hh - k) / 2) < n_samples) begin
              if (k <= 7) c[2*k-2 +: 2] = codes[(hh - k) / 2][2*k-2 +: 2];
              else        c[14] = codes[(hh - k) / 2][14];
            end
          #(period_ns / 2.0 - TDEC);
        end
      end
      begin
        #(3.0 * period_ns + LATENCY * period_ns + period_ns / 2.0);
        fd = $fopen(out, "w");
        for (int n = 0; n < n_samples; n++) begin
          if (d !== formula(codes[n])) word_mismatches++;
          $fdisplay(fd, "%0d", d);
          #(period_ns);
        end
        $fclose(fd);
        $display("samples = %0d", n_samples);
        $display("word_mismatches = %0d", word_mismatches);
        $finish;
      end
    join
  end
endmodule
