// Self-checking testbench of the trim decoder driving the real-number model, with a reset test.
`timescale 1ns / 1fs

// The parameter file is a macro because Icarus 13 cannot hand a string parameter on to an instance.
`ifndef PARAM_FILE
`define PARAM_FILE "round.params"
`endif

module trimdec_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real F_RF = 2.44e9;
  localparam real F_LO = 2.43e9;
  localparam real GATE_SETTLE = 10.0;  // ns, the unit-delay netlist's depth and more

  logic        sample = 0;
  real         f_rf = F_RF, v_rf = 0.0, v_lo = 0.0, v_if;
  logic [4:0]  trim = 'z;
  logic [30:0] thermometer, complement;

  int  failures = 0;
  int  unknown_outputs = 0;
  real off0, step, fp, settle, tolerance;

  trimdec dut (.TRIM(trim), .T(thermometer), .TB(complement));
  drifold_rnm #(.PARAMS(`PARAM_FILE)) model (
    .sample(sample), .f_rf(f_rf), .v_rf(v_rf), .v_lo(v_lo), .T(thermometer), .v_if(v_if));

  // STROBE
  always begin
    #0.005;
    v_lo = $sin(2.0 * PI * F_LO * $realtime * 1.0e-9);
    sample = ~sample;
  end

  // EXPECTED VALUES
  task automatic read_params();
    int    fd, count;
    string line, name;
    real   value;
    bit    have_off0 = 0, have_step = 0, have_fp = 0;

    fd = $fopen(`PARAM_FILE, "r");
    if (fd == 0) $fatal(1, "trimdec_tb: cannot open %s", `PARAM_FILE);
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%s %f", name, value);
      if (count < 1 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "trimdec_tb: %s: garbled line: %s", `PARAM_FILE, line);
      if (name == "off0_v") begin
        off0 = value;
        have_off0 = 1;
      end else if (name == "step_v") begin
        step = value;
        have_step = 1;
      end else if (name == "fp_hz") begin
        fp = value;
        have_fp = 1;
      end
    end
    $fclose(fd);
    if (!(have_off0 && have_step && have_fp))
      $fatal(1, "trimdec_tb: %s lacks off0_v, step_v or fp_hz", `PARAM_FILE);
    if (step <= 0.0 || fp <= 0.0) $fatal(1, "trimdec_tb: %s: step_v and fp_hz must be positive", `PARAM_FILE);
  endtask

  function automatic int unknown_bits(logic [30:0] bits);
    int count = 0;
    for (int i = 0; i < 31; i++)
      if ($isunknown(bits[i])) count++;
    return count;
  endfunction

  // False for NaN too, so an unknown offset fails.
  function automatic bit near(real value, real target);
    return value - target < tolerance && target - value < tolerance;
  endfunction

  task automatic fail(string message);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, message);
  endtask

  initial begin
    logic [30:0] expected;
    real         offset, previous;
    int          undriven;

    read_params();
    settle = GATE_SETTLE + 20.0 / (2.0 * PI * fp) * 1.0e9;
    tolerance = 1.0e-3 * step;

    // RESET TEST
    // TRIM floats and then goes unknown, as at power-up, before midscale is driven.
    #2.0 trim = 'x;
    #1.5 undriven = unknown_bits(thermometer) + unknown_bits(complement);
    if (undriven == 0) fail("no output was unknown while TRIM was undriven, so the test cannot see one");
    #0.5 trim = 5'd16;
    #(settle);
    unknown_outputs = unknown_bits(thermometer) + unknown_bits(complement) + ((v_if != v_if) ? 1 : 0);
    if (unknown_outputs != 0)
      $display("FAIL at %.3f ns: %0d outputs unknown after TRIM = 16, T %b, TB %b, v_if %g",
               $realtime, unknown_outputs, thermometer, complement, v_if);

    // CODE SWEEP
    for (int code = 0; code < 32; code++) begin
      trim = code[4:0];
      #(settle);
      expected = 31'((32'd1 << code) - 1);
      offset = off0 - step * (code - 16);
      if ($countones(thermometer) != code)
        fail($sformatf("code %0d gives %0d units", code, $countones(thermometer)));
      if (thermometer !== expected)
        fail($sformatf("code %0d gives T %b, expected %b", code, thermometer, expected));
      if (complement !== ~thermometer)
        fail($sformatf("code %0d gives TB %b against T %b", code, complement, thermometer));
      if (!near(v_if, offset))
        fail($sformatf("code %0d gives an offset of %.6f mV, expected %.6f mV",
                       code, v_if * 1.0e3, offset * 1.0e3));
      if (code > 0 && !near(v_if - previous, -step))
        fail($sformatf("code %0d moves the offset by %.6f mV, expected %.6f mV",
                       code, (v_if - previous) * 1.0e3, -step * 1.0e3));
      previous = v_if;
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
