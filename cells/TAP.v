// TAP well and substrate ties
`timescale 1ns/1ps
`celldefine
module TAP ();
endmodule
`endcelldefine
