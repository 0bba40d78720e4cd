// Trim decoder against the one-hot rule

`timescale 1ns / 1ps

module onehot_tb;

  logic [3:0]  trim;
  logic        trim_valid;
  wire  [15:0] sel;
  logic [15:0] expected;
  integer      tap;
  integer      mismatches;

  ldo_trimdec dut (.trim(trim), .trim_valid(trim_valid), .sel(sel));

  initial begin
    mismatches = 0;

    // walk every code with trim_valid low and high
    for (int code = 0; code < 32; code++) begin
      {trim_valid, trim} = code[4:0];
      tap = trim_valid ? $signed(trim) + 8 : 8;
      expected = '0;
      expected[tap] = 1'b1;
      #10;
      if (sel !== expected) begin
        $display("onehot: trim %b valid %b gives %b, expected %b", trim, trim_valid, sel, expected);
        mismatches++;
      end
    end

    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
