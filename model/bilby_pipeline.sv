// ------------------------------------------------------------------------------
// bilby_pipeline.sv  Real-number model of the seven stages
// ------------------------------------------------------------------------------

// ---- equations ------------------------------------------------------------------
// Differential volts, Vref = v(refp) - v(refn), one call of convert() a sample:
//   input network:  v0 = vin - tau(vin) * dvin/dt            first-order tracking lag
//                   tau(v) interpolated between tau_lo (v = -Vref), tau_mid (0), tau_hi (+Vref)
//   stage k = 1..7: v  = v + n_k * N(0, 1)                   input-referred noise from .noise
//                   hi = v > th_hi[k],  lo = v > th_lo[k]     comparator thresholds with offsets
//                   D  = +1 (hi.lo), 0 (hi xor lo), -1 (neither); code = D + 1
//                   r  = g[k] * v - h[k] * D * Vref           residue slope and DAC step
//                   r  = r - e[k] * r                        incomplete settling
//                   r  = clamp(r, -vsat, +vsat)              OTA output swing
//   final bit:      c8 = v > th8
// A parameter missing from the file is an error, never a default, and so is a noise figure that
// is not above zero while the noise is on.

`timescale 1ns / 1ps

module bilby_pipeline;
  real vref;
  real tau_lo, tau_mid, tau_hi;
  real g     [1:7];
  real h     [1:7];
  real e     [1:7];
  real th_hi [1:7];
  real th_lo [1:7];
  real n_rms [1:7];
  real th8;
  real vsat;
  integer noise_on;
  integer seed;
  integer loaded;

  initial loaded = 0;

  // read one named value from the parameter file; $fatal when it is not there
  function automatic real param(input integer fd, input string name);
    string key;
    real value;
    integer r;
    r = $rewind(fd);
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%s %f\n", key, value);
      if (r == 2 && key == name) return value;
    end
    $fatal(1, "model: parameter %s missing", name);
    return 0.0;
  endfunction

  task automatic load(input string path, input integer noise, input integer s);
    integer fd;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    vref    = param(fd, "vref");
    tau_lo  = param(fd, "tau_lo");
    tau_mid = param(fd, "tau_mid");
    tau_hi  = param(fd, "tau_hi");
    vsat    = param(fd, "vsat");
    th8     = param(fd, "th8");
    for (int k = 1; k <= 7; k++) begin
      g[k]     = param(fd, $sformatf("g%0d", k));
      h[k]     = param(fd, $sformatf("h%0d", k));
      e[k]     = param(fd, $sformatf("e%0d", k));
      th_hi[k] = param(fd, $sformatf("th_hi%0d", k));
      th_lo[k] = param(fd, $sformatf("th_lo%0d", k));
      n_rms[k] = param(fd, $sformatf("n%0d", k));
    end
    $fclose(fd);
    if (noise)
      for (int k = 1; k <= 7; k++)
        if (!(n_rms[k] > 0.0)) $fatal(1, "model: stage %0d noise %g with the noise on", k, n_rms[k]);
    noise_on = noise;
    seed = s;
    loaded = 1;
  endtask

  function automatic real tau_of(input real v);
    real x;
    x = v / vref;
    if (x > 1.0) x = 1.0;
    if (x < -1.0) x = -1.0;
    return (x >= 0.0) ? tau_mid + x * (tau_hi - tau_mid) : tau_mid - x * (tau_lo - tau_mid);
  endfunction

  // standard normal from the model's own seeded generator (Box-Muller on $random)
  function automatic real gauss();
    real u1, u2;
    u1 = (($unsigned($random(seed)) % 1000000) + 0.5) / 1000000.0;
    u2 = (($unsigned($random(seed)) % 1000000) + 0.5) / 1000000.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // one sample: vin and its slope (V/s) at the sampling instant -> codes {c8, stage 7 .. stage 1}
  function automatic logic [14:0] convert(input real vin, input real slope);
    real v, r;
    integer d;
    logic hi, lo;
    logic [14:0] c;
    if (!loaded) $fatal(1, "model: parameters not loaded");
    c = '0;
    v = vin - tau_of(vin) * slope;
    for (int k = 1; k <= 7; k++) begin
      if (noise_on) v = v + n_rms[k] * gauss();
      hi = (v > th_hi[k]);
      lo = (v > th_lo[k]);
      d = (hi && lo) ? 1 : ((hi != lo) ? 0 : -1);
      c[2*k-1] = hi && lo;
      c[2*k-2] = hi != lo;
      r = g[k] * v - h[k] * d * vref;
      r = r - e[k] * r;
      if (r > vsat) r = vsat;
      if (r < -vsat) r = -vsat;
      v = r;
    end
    c[14] = (v > th8);
    return c;
  endfunction
endmodule
