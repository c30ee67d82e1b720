// Self-checking testbench of zalvo_sram_8x8: random writes, reads and idle cycles against a
// reference array; DOUT checked after T_ACCESS, held through writes and idle cycles, and not
// changed before T_ACCESS.
`timescale 1ns/1ps
module tb;
  localparam W = 8, B = 8, A = 3;
  localparam real T = 53.560;
  reg CLK = 0, CE = 0, WE = 0;
  reg [A-1:0] ADDR = 0;
  reg [B-1:0] DIN = 0;
  wire [B-1:0] DOUT;
  wire VDD = 1'b1, VSS = 1'b0;
  reg [B-1:0] ref [0:W-1];
  reg [B-1:0] last;
  reg have_last = 0;
  integer i, k, errors = 0, reads = 0, seed = 7;

  zalvo_sram_8x8 dut (.CLK(CLK), .CE(CE), .WE(WE), .ADDR(ADDR), .DIN(DIN), .DOUT(DOUT),
                   .VDD(VDD), .VSS(VSS));

  always #(T/2) CLK = ~CLK;

  initial begin
    for (i = 0; i < W; i = i + 1) begin       // fill every word first
      @(negedge CLK); CE = 1; WE = 1; ADDR = i; DIN = $random(seed); ref[i] = DIN;
    end
    for (k = 0; k < 400; k = k + 1) begin
      @(negedge CLK);
      CE = ($random(seed) % 4) != 0; WE = $random(seed); ADDR = $random(seed); DIN = $random(seed);
      if (CE && WE) ref[ADDR] = DIN;
      @(posedge CLK);
      if (CE && !WE) begin
        #(dut.T_ACCESS * 0.5);
        if (have_last && DOUT !== last) begin
          errors = errors + 1; $display("ERROR: DOUT changed before the access time at %t", $time);
        end
        #(dut.T_ACCESS * 0.5 + 0.01);
        reads = reads + 1; last = ref[ADDR]; have_last = 1;
        if (DOUT !== last) begin
          errors = errors + 1;
          $display("ERROR: read %0d: DOUT %h, expected %h at %t", ADDR, DOUT, last, $time);
        end
      end else if (have_last) begin
        #(dut.T_ACCESS + 0.01);
        if (DOUT !== last) begin
          errors = errors + 1; $display("ERROR: DOUT not held at %t", $time);
        end
      end
    end
    if (errors == 0 && reads > 50) $display("PASS %0d reads", reads);
    else $display("FAIL %0d errors, %0d reads", errors, reads);
    $finish;
  end
endmodule
