// zalvo_sram_16x16: behavioural model of the Zalvo 8T SRAM bank (16 words x 16 bits).
// Generated from the description; T_ACCESS is the measured worst access time (ns).
`timescale 1ns/1ps
module zalvo_sram_16x16 (CLK, CE, WE, ADDR, DIN, DOUT, VDD, VSS);
  parameter WORDS = 16;
  parameter BITS = 16;
  parameter ABITS = 4;
  parameter real T_ACCESS = 16.695;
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
