// Testbench of the BIST signature
`timescale 1ns/1ps
module bist_tb;
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  wire pattern;
  wire started;
  wire [11:0] signature;

  reg [63:0] cycles;
  reg [63:0] want_signature;
  reg [63:0] want_reset;
  reg [11:0] reset_state;
  reg started_low;
  reg started_high;
  reg found;
  integer cycle;
  integer failures;

  bist dut (.clk(clk), .rst_n(rst_n), .pattern(pattern), .started(started), .signature(signature));

  // Check a plusarg: present, a number, and inside its limits
  task require_plusarg(input ok, input [63:0] value, input [63:0] least, input [63:0] most, input [8*16-1:0] name);
    if (!ok || ^value === 1'bx || value < least || value > most) begin
      $display("FAIL plusarg +%0s= is missing or outside %0d to %0d", name, least, most);
      $fatal(1, "bad plusargs");
    end
  endtask

  task clock;
    begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
  endtask

  initial begin
    failures = 0;

    // Read the model's values
    found = $value$plusargs("cycles=%d", cycles);
    require_plusarg(found, cycles, 12, 100000, "cycles");
    found = $value$plusargs("signature=%h", want_signature);
    require_plusarg(found, want_signature, 0, 12'hfff, "signature");
    found = $value$plusargs("reset_state=%h", want_reset);
    require_plusarg(found, want_reset, 0, 12'hfff, "reset_state");

    // Hold reset over two clock edges
    clock;
    clock;
    started_low = (started === 1'b0);

    // Release reset in the middle of the low phase
    #2.5 rst_n = 1'b1;
    #2.5;
    started_low = started_low && (started === 1'b0);
    reset_state[11] = pattern;
    started_high = 1'b1;

    // Run the clocks and read the reset state from pattern
    for (cycle = 1; cycle <= cycles; cycle = cycle + 1) begin
      clock;
      started_high = started_high && (started === 1'b1);
      if (cycle <= 11)
        reset_state[11 - cycle] = pattern;
      if (cycle == 11) begin
        if (reset_state === 12'h000) begin
          $display("FAIL lfsr reset state %03h is all zero", reset_state);
          failures = failures + 1;
        end
        if (reset_state !== want_reset[11:0]) begin
          $display("FAIL lfsr reset state %03h, model %03h", reset_state, want_reset[11:0]);
          failures = failures + 1;
        end else
          $display("PASS lfsr reset state %03h, model %03h", reset_state, want_reset[11:0]);
      end
    end

    // Compare the start flag and the signature
    if (started_low && started_high)
      $display("PASS started 0 before the first clock edge and 1 after");
    else begin
      $display("FAIL started is not 0 before the first clock edge and 1 after (before %0s, after %0s)",
               started_low ? "0" : "not 0", started_high ? "1" : "not 1");
      failures = failures + 1;
    end
    if (signature === want_signature[11:0])
      $display("PASS signature %03h after %0d clocks, model %03h", signature, cycles, want_signature[11:0]);
    else begin
      $display("FAIL signature %03h after %0d clocks, model %03h", signature, cycles, want_signature[11:0]);
      failures = failures + 1;
    end

    if (failures > 0)
      $fatal(1, "%0d checks failed", failures);
    $display("PASS all checks");
    $finish;
  end
endmodule
