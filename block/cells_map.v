// Techmap of the simple gates onto the Elstak cells
module \$_NOT_ (input A, output Y);
  INV_S1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
  NAND2_S1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
