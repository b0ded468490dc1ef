// TIEHI tie to VDD
`timescale 1ns/1ps
`celldefine
module TIEHI (Y);
  output Y;

  buf (Y, 1'b1);
endmodule
`endcelldefine
