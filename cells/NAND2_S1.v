// NAND2_S1 stacked two-input NAND
`timescale 1ns/1ps
`celldefine
module NAND2_S1 (A, B, Y);
  input A;
  input B;
  output Y;

  nand (Y, A, B);
endmodule
`endcelldefine
