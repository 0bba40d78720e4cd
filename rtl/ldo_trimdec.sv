// Trim decoder

module ldo_trimdec (
  input  logic [3:0]  trim,
  input  logic        trim_valid,
  output logic [15:0] sel
);

  logic [3:0] index;

  // offset the two's complement code onto the taps
  // An unprogrammed fuse bank (trim_valid low) must not move the output, so it selects the nominal tap.
  assign index = trim_valid ? {~trim[3], trim[2:0]} : 4'd8;

  // select one tap
  assign sel = 16'd1 << index;

endmodule
