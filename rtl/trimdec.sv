// Binary trim code to thermometer code, with complements for the DAC steering pairs.
module trimdec (
  input  logic [4:0]  TRIM,
  output logic [30:0] T,
  output logic [30:0] TB
);

  always_comb begin
    for (int i = 0; i < 31; i++)
      T[i] = TRIM > 5'(i);
  end

  assign TB = ~T;

endmodule
