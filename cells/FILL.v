// FILL one site of wells and rails
`timescale 1ns/1ps
`celldefine
module FILL ();
endmodule
`endcelldefine
