"""Behavioural Verilog of the bank interface, and a self-checking testbench for it.

On a rising CLK with CE = 1: WE = 1 writes DIN at ADDR; WE = 0 reads ADDR and DOUT shows the word
`T_ACCESS` ns later (the characterized worst access time) and holds it until the next read.
"""
from __future__ import annotations

from pathlib import Path

from ..description import Bank


def model(bank: Bank, t_access_ns: float) -> str:
    n, b, w = bank.addr_bits, bank.bits, bank.words
    return f"""// {bank.name}: behavioural model of the Zalvo 8T SRAM bank ({w} words x {b} bits).
// Generated from the description; T_ACCESS is the measured worst access time (ns).
`timescale 1ns/1ps
module {bank.name} (CLK, CE, WE, ADDR, DIN, DOUT, VDD, VSS);
  parameter WORDS = {w};
  parameter BITS = {b};
  parameter ABITS = {n};
  parameter real T_ACCESS = {t_access_ns:.3f};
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
        DOUT <= #(T_ACCESS) {{BITS{{1'bx}}}};
    end else if (CE !== 1'b0) begin
      DOUT <= #(T_ACCESS) {{BITS{{1'bx}}}};
    end
  end
endmodule
"""


def testbench(bank: Bank, t_access_ns: float, cycles: int = 400, seed: int = 7) -> str:
    n, b, w = bank.addr_bits, bank.bits, bank.words
    period = max(4 * t_access_ns, 20.0)
    return f"""// Self-checking testbench of {bank.name}: random writes, reads and idle cycles against a
// reference array; DOUT checked after T_ACCESS, held through writes and idle cycles, and not
// changed before T_ACCESS.
`timescale 1ns/1ps
module tb;
  localparam W = {w}, B = {b}, A = {n};
  localparam real T = {period:.3f};
  reg CLK = 0, CE = 0, WE = 0;
  reg [A-1:0] ADDR = 0;
  reg [B-1:0] DIN = 0;
  wire [B-1:0] DOUT;
  wire VDD = 1'b1, VSS = 1'b0;
  reg [B-1:0] ref [0:W-1];
  reg [B-1:0] last;
  reg have_last = 0;
  integer i, k, errors = 0, reads = 0, seed = {seed};

  {bank.name} dut (.CLK(CLK), .CE(CE), .WE(WE), .ADDR(ADDR), .DIN(DIN), .DOUT(DOUT),
                   .VDD(VDD), .VSS(VSS));

  always #(T/2) CLK = ~CLK;

  initial begin
    for (i = 0; i < W; i = i + 1) begin       // fill every word first
      @(negedge CLK); CE = 1; WE = 1; ADDR = i; DIN = $random(seed); ref[i] = DIN;
    end
    for (k = 0; k < {cycles}; k = k + 1) begin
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
"""


def write(bank: Bank, t_access_ns: float, out_dir: Path) -> tuple[Path, Path]:
    m = out_dir / f"{bank.name}.v"
    m.write_text(model(bank, t_access_ns))
    tb = out_dir / f"{bank.name}_tb.v"
    tb.write_text(testbench(bank, t_access_ns))
    return m, tb
