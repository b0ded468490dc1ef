// DFFR_N1 rising-edge D flip-flop with asynchronous active-low reset, single devices
`timescale 1ns/1ps
`celldefine
module DFFR_N1 (CLK, D, RN, Q);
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
