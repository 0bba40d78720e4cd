// Decoder with deliberately unknown outputs for the reset test
// sel[15] follows trim[3] with no gate, and sel[14] is never driven.

module ldo_trimdec (
  input  logic [3:0]  trim,
  input  logic        trim_valid,
  output wire  [15:0] sel
);

  assign sel[15] = trim[3];
  assign sel[13:0] = 14'h0100;

endmodule
