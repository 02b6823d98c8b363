// Real-number model of the Drifold mixer, from the match's gates to the trimmed IF.
`timescale 1ns / 1fs

module drifold_rnm #(
  parameter string PARAMS = "drifold.params"
) (
  input  logic        sample,  // each rising edge advances the model to $realtime
  input  real         f_rf,    // Hz
  input  real         v_rf,    // differential, at a matched input (half the source EMF)
  input  real         v_lo,
  input  logic [30:0] T,
  output real         v_if     // differential
);

  localparam int  ROWS = 64;
  localparam real PI = 3.14159265358979323846;

  // PARAMETERS
  real match_f [ROWS], match_v [ROWS];  // A_match(f), gate volts over half the EMF
  real gdel_f [ROWS], gdel_v [ROWS];    // Gdel(f), amps into SP over gate volts
  int  match_rows = 0, gdel_rows = 0;
  real zconv;                           // ohm, IF volts over RF amps into SP, at DC IF
  real fp;                              // Hz, IF pole
  real c3;                              // 1/V^2, on the gate voltage
  real isink;                           // A, sink current per side
  real off0;                            // V, at code 16
  real step;                            // V per unit, positive when the offset falls with the code

  function automatic bit is_finite(real x);
    return x == x && x < 1.0e300 && x > -1.0e300;
  endfunction

  task automatic read_params();
    int    fd, count;
    string line, name, rest;
    real   f, value;
    bit    seen_zconv, seen_fp, seen_c3, seen_isink, seen_off0, seen_step, twice;

    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "drifold_rnm: cannot open %s", PARAMS);
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.substr(0, 0) == "#") continue;

      if (name == "a_match" || name == "gdel") begin
        count = $sscanf(line, "%s %f %f %s", name, f, value, rest);
        if (count != 3 || !is_finite(f) || !is_finite(value) || f <= 0.0)
          $fatal(1, "drifold_rnm: %s: garbled line: %s", PARAMS, line);
        add_row(name, f, value);
      end else begin
        count = $sscanf(line, "%s %f %s", name, value, rest);
        if (count != 2 || !is_finite(value))
          $fatal(1, "drifold_rnm: %s: garbled line: %s", PARAMS, line);
        twice = 0;
        if (name == "zconv_ohm") begin twice = seen_zconv; seen_zconv = 1; zconv = value; end
        else if (name == "fp_hz") begin twice = seen_fp; seen_fp = 1; fp = value; end
        else if (name == "c3_per_v2") begin twice = seen_c3; seen_c3 = 1; c3 = value; end
        else if (name == "isink_a") begin twice = seen_isink; seen_isink = 1; isink = value; end
        else if (name == "off0_v") begin twice = seen_off0; seen_off0 = 1; off0 = value; end
        else if (name == "step_v") begin twice = seen_step; seen_step = 1; step = value; end
        else $fatal(1, "drifold_rnm: %s: unknown parameter %s", PARAMS, name);
        if (twice) $fatal(1, "drifold_rnm: %s: %s is given twice", PARAMS, name);
      end
    end
    $fclose(fd);

    if (match_rows == 0 || gdel_rows == 0 || !seen_zconv || !seen_fp || !seen_c3
        || !seen_isink || !seen_off0 || !seen_step)
      $fatal(1, "drifold_rnm: %s lacks a parameter", PARAMS);
    if (zconv <= 0.0 || fp <= 0.0 || isink <= 0.0)
      $fatal(1, "drifold_rnm: %s: zconv_ohm, fp_hz and isink_a must be positive", PARAMS);
  endtask

  task automatic add_row(input string name, input real f, input real value);
    if (name == "a_match") begin
      if (match_rows == ROWS || (match_rows > 0 && f <= match_f[match_rows - 1]))
        $fatal(1, "drifold_rnm: %s: a_match needs at most %0d rows, rising in frequency", PARAMS, ROWS);
      match_f[match_rows] = f;
      match_v[match_rows] = value;
      match_rows++;
    end else begin
      if (gdel_rows == ROWS || (gdel_rows > 0 && f <= gdel_f[gdel_rows - 1]))
        $fatal(1, "drifold_rnm: %s: gdel needs at most %0d rows, rising in frequency", PARAMS, ROWS);
      gdel_f[gdel_rows] = f;
      gdel_v[gdel_rows] = value;
      gdel_rows++;
    end
  endtask

  // Linear in frequency, and never outside the measured band.
  function automatic real lookup(input string name, input real f);
    int  rows;
    real f0, f1, v0, v1;
    rows = (name == "a_match") ? match_rows : gdel_rows;
    for (int i = 0; i < rows; i++) begin
      f1 = (name == "a_match") ? match_f[i] : gdel_f[i];
      v1 = (name == "a_match") ? match_v[i] : gdel_v[i];
      if (f == f1) return v1;
      if (i > 0 && f > f0 && f < f1) return v0 + (v1 - v0) * (f - f0) / (f1 - f0);
      f0 = f1;
      v0 = v1;
    end
    $fatal(1, "drifold_rnm: %g Hz is outside the %s table of %s", f, name, PARAMS);
    return 0.0;
  endfunction

  initial read_params();

  // SIGNAL PATH
  real a_match, gdel, v_gate, i_del, i_p, i_n, i_switched, offset, v_target, t_last;
  bit  started = 0;

  always @(posedge sample) begin
    real dt;

    a_match = lookup("a_match", f_rf);
    gdel = lookup("gdel", f_rf);

    v_gate = a_match * v_rf;
    i_del = gdel * v_gate * (1.0 + c3 * v_gate * v_gate);

    // A side whose sink current is all taken by the RF current turns its switches off.
    i_p = (i_del < isink) ? i_del : isink;
    i_n = (-i_del < isink) ? -i_del : isink;

    // Hard commutation carries 2/pi of the RF current to the IF, which Zconv already holds.
    i_switched = 0.5 * (i_p - i_n) * ((v_lo >= 0.0) ? 1.0 : -1.0);

    if ($isunknown(T)) offset = $bitstoreal(64'h7FF8_0000_0000_0000);
    else offset = off0 - step * ($countones(T) - 16);

    // IF POLE
    v_target = 0.5 * PI * zconv * i_switched + offset;
    dt = ($realtime - t_last) * 1.0e-9;
    t_last = $realtime;
    if (!started || v_if != v_if) v_if = v_target;
    else v_if = v_if + (v_target - v_if) * (1.0 - $exp(-2.0 * PI * fp * dt));
    started = 1;
  end

endmodule
