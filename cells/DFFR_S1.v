// DFFR_S1 rising-edge D flip-flop with asynchronous active-low reset, stacked
`timescale 1ns/1ps
`celldefine
module DFFR_S1 (CLK, D, RN, Q);
  input CLK;
  input D;
  input RN;
  output reg Q;

  always @(posedge CLK or negedge RN)
    if (!RN)
      Q <= 1'b0;
    else
      Q <= D;
endmodule
`endcelldefine
