// Gate map onto inv_1 and nand2_1

// Define KIT to map onto the kit's cells instead of gusset's
`ifdef KIT
`define INV sky130_fd_sc_hd__inv_1
`define NAND2 sky130_fd_sc_hd__nand2_1
`else
`define INV gusset__inv_1
`define NAND2 gusset__nand2_1
`endif

module \$_NOT_ (input A, output Y);
    `INV _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
    `NAND2 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
