// Two flip-flops in a loop for the timing cases
module pair (clk, rst_n, q);
  input clk;
  input rst_n;
  output q;
  wire first_q, first_d, second_d;

  DFFR_S1 first (.CLK(clk), .D(first_d), .RN(rst_n), .Q(first_q));
  NAND2_S1 gate (.A(first_q), .B(q), .Y(second_d));
  DFFR_N1 second (.CLK(clk), .D(second_d), .RN(rst_n), .Q(q));
  INV_S1 invert (.A(q), .Y(first_d));
endmodule
