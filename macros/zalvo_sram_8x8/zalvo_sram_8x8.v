// zalvo_sram_8x8: behavioural model of the Zalvo 8T SRAM bank (8 words x 8 bits).
// Generated from the description; T_ACCESS is the measured worst access time (ns).
`timescale 1ns/1ps
module zalvo_sram_8x8 (CLK, CE, WE, ADDR, DIN, DOUT, VDD, VSS);
  parameter WORDS = 8;
  parameter BITS = 8;
  parameter ABITS = 3;
  parameter real T_ACCESS = 13.390;
  input CLK;
  input CE;
  input WE;
  input [ABITS-1:0] ADDR;
  input [BITS-1:0] DIN;
  output reg [BITS-1:0] DOUT;
  inout VDD;
  inout VSS;

  reg [BITS-1:0] mem [0:WORDS-1];

  always @(posedge CLK) begin
    if (CE === 1'b1) begin
      if (WE === 1'b1)
        mem[ADDR] <= DIN;
      else if (WE === 1'b0)
        DOUT <= #(T_ACCESS) mem[ADDR];
      else
        DOUT <= #(T_ACCESS) {BITS{1'bx}};
    end else if (CE !== 1'b0) begin
      DOUT <= #(T_ACCESS) {BITS{1'bx}};
    end
  end
endmodule
