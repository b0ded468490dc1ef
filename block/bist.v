// BIST pattern generator and signature register
`timescale 1ns/1ps
module bist (
  input  wire        clk,
  input  wire        rst_n,
  output wire        pattern,
  output wire        started,
  output wire [11:0] signature
);
  reg [11:0] lfsr;
  reg [11:0] misr;
  wire [11:0] response;

  // Pattern generator: x^12 + x^11 + x^10 + x^4 + 1, shifting towards bit 11.
  // Bit 0 clears to 1, so the register never starts in its locked all-zero state.
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      lfsr <= 12'h001;
    else
      lfsr <= {lfsr[10:0], lfsr[11] ^ lfsr[10] ^ lfsr[9] ^ lfsr[3]};

  assign pattern = lfsr[11];

  // Start flag on the plain flip-flop, high from the first clock edge after reset
  DFFR_N1 start_flag (.CLK(clk), .D(1'b1), .RN(rst_n), .Q(started));

  // Logic under test
  assign response[0]  = lfsr[0] ^ started;
  assign response[1]  = lfsr[1] ^ (lfsr[5] & lfsr[7]);
  assign response[2]  = lfsr[2] | lfsr[8];
  assign response[3]  = lfsr[3] ^ lfsr[6];
  assign response[4]  = ~(lfsr[4] & lfsr[11]);
  assign response[5]  = lfsr[5];
  assign response[6]  = lfsr[6] ^ lfsr[0];
  assign response[7]  = lfsr[7] & ~lfsr[2];
  assign response[8]  = lfsr[8] ^ lfsr[10];
  assign response[9]  = lfsr[9];
  assign response[10] = lfsr[10] ^ (lfsr[1] | lfsr[4]);
  assign response[11] = lfsr[11] ^ lfsr[2];

  // Signature register: x^12 + x^6 + x^4 + x + 1 on the shifted value, then the response
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      misr <= 12'h000;
    else
      misr <= ({misr[10:0], 1'b0} ^ (misr[11] ? 12'h053 : 12'h000)) ^ response;

  assign signature = misr;
endmodule
