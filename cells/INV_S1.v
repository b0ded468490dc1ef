// INV_S1 stacked inverter
`timescale 1ns/1ps
`celldefine
module INV_S1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
