// Stimulus for the real-number model: up to two RF tones, the LO, the trim code, and the IF to a file.
`timescale 1ns / 1fs

module rnm_tb;

  localparam real PI = 3.14159265358979323846;
  localparam int  STEPS_PER_LO = 64;
  localparam int  PRINT_EVERY = 4;

  string out;
  real   f_lo, f_rf, f1, a1, f2, a2, stop;
  int    code, fd;

  logic        sample = 0;
  real         v_rf = 0.0, v_lo = 0.0, v_if;
  logic [4:0]  trim;
  logic [30:0] t, tb;

  trimdec decoder (.TRIM(trim), .T(t), .TB(tb));
  drifold_rnm #(.PARAMS("model.params")) dut (
    .sample(sample), .f_rf(f_rf), .v_rf(v_rf), .v_lo(v_lo), .T(t), .v_if(v_if));

  function automatic real number(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "rnm_tb: +%s= is missing", name);
    return value;
  endfunction

  initial begin
    real dt;
    longint steps;

    if (!$value$plusargs("out=%s", out)) $fatal(1, "rnm_tb: +out= is missing");
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 31) $fatal(1, "rnm_tb: +code= needs 0 to 31");
    f_lo = number("f_lo");
    f_rf = number("f_rf");
    f1 = number("f1");
    a1 = number("a1");
    f2 = number("f2");
    a2 = number("a2");
    stop = number("stop");
    trim = code[4:0];

    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "rnm_tb: cannot write %s", out);

    // STEPPING
    // Waveforms follow the step count, not the simulator's time, which is rounded to 1 fs a step
    // and would slide the LO's zero crossings across the samples. Samples sit half a step off the
    // crossings, so the commutation never reads a zero.
    dt = 1.0 / (f_lo * STEPS_PER_LO);
    steps = longint'(stop / dt);
    for (longint k = 0; k < steps; k++) begin
      real time_s;
      time_s = (k + 0.5) * dt;
      #(dt * 0.5e9);
      v_rf = a1 * $cos(2.0 * PI * f1 * time_s) + a2 * $cos(2.0 * PI * f2 * time_s);
      v_lo = $cos(2.0 * PI * f_lo * time_s);
      sample = 1;
      #(dt * 0.5e9);
      sample = 0;
      if (k % PRINT_EVERY == PRINT_EVERY - 1) $fdisplay(fd, "%.12e %.12e", time_s, v_if);
    end
    $fclose(fd);
    $finish;
  end

endmodule
