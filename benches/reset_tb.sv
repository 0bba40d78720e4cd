// Trim decoder reset test

`timescale 1ns / 1ps

module reset_tb;

  logic [3:0]  trim;
  logic        trim_valid;
  wire  [15:0] sel;
  logic [15:0] unknown;
  logic [15:0] wrong;
  integer      count;
  integer      wrong_count;

  ldo_trimdec dut (.trim(trim), .trim_valid(trim_valid), .sel(sel));

  // flag every output bit that is x or z, or known but off the nominal tap 8
  task automatic sample;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if ($isunknown(sel[bit_index])) unknown[bit_index] = 1'b1;
      else if (sel[bit_index] !== (bit_index == 8)) wrong[bit_index] = 1'b1;
  endtask

  initial begin
    unknown = '0;
    wrong = '0;

    // hold trim_valid low under unread fuses
    trim_valid = 1'b0;
    trim = 4'bxxxx;
    #10 sample();
    trim = 4'bzzzz;
    #10 sample();
    trim = 4'bx0z1;
    #10 sample();

    // report each failing output by name
    count = 0;
    wrong_count = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (unknown[bit_index]) begin
        $display("reset: sel[%0d] is unknown", bit_index);
        count++;
      end else if (wrong[bit_index]) begin
        $display("reset: sel[%0d] is off the nominal tap", bit_index);
        wrong_count++;
      end
    $display("reset: outputs %b with trim %b", sel, trim);
    $display("unknown_outputs = %0d", count);
    $display("wrong_outputs = %0d", wrong_count);
    $finish;
  end

endmodule
