// Case: a truncated netlist
module garbled (clk, rst_n, a, y, z);
  input clk, rst_n, a;
  output y, z;
  wire one, a_n, d, q;
  TIEHI tie (.Y(one));
  INV_S1 inv (.A(a), .Y(a_n));
  NAND2_S1 nand2 (.A(a_n), .B(one
