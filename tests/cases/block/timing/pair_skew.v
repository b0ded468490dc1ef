// The pair with the second flip-flop's clock late behind two inverters
module pair (clk, rst_n, q);
  input clk;
  input rst_n;
  output q;
  wire first_q, first_d, second_d, clk_inverted, clk_late;

  INV_S1 delay_first (.A(clk), .Y(clk_inverted));
  INV_S1 delay_second (.A(clk_inverted), .Y(clk_late));
  DFFR_S1 first (.CLK(clk), .D(first_d), .RN(rst_n), .Q(first_q));
  NAND2_S1 gate (.A(first_q), .B(q), .Y(second_d));
  DFFR_N1 second (.CLK(clk_late), .D(second_d), .RN(rst_n), .Q(q));
  INV_S1 invert (.A(q), .Y(first_d));
endmodule
