module ldo_trimdec (trim_valid,
    sel,
    trim);
 input trim_valid;
 output [15:0] sel;
 input [3:0] trim;

 wire _00_;
 wire net1;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__nand2_1 _01_ (.A(trim[0]),
    .B(trim_valid),
    .Y(_00_));
 sky130_fd_sc_hd__inv_1 _02_ (.A(_00_),
    .Y(net1));
 sky130_fd_sc_hd__fill_2 FILLER_0_3 ();
 assign sel[9] = net1;
endmodule
