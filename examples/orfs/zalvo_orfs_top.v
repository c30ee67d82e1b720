// Zalvo SRAM macro in a digital flow: every macro input and output registered in the core.
// The macro size is picked by a define (config.mk sets it from ZALVO_MACRO).
`ifdef ZALVO_64X32
  `define SRAM zalvo_sram_64x32
  `define AW 6
  `define DW 32
`else
  `define SRAM zalvo_sram_16x16
  `define AW 4
  `define DW 16
`endif

module zalvo_orfs_top (
  input              clk,
  input              ce,
  input              we,
  input  [`AW-1:0]   addr,
  input  [`DW-1:0]   din,
  output [`DW-1:0]   dout
);
  reg            ce_q, we_q;
  reg [`AW-1:0]  addr_q;
  reg [`DW-1:0]  din_q, dout_q;
  wire [`DW-1:0] dout_m;

  always @(posedge clk) begin
    ce_q   <= ce;
    we_q   <= we;
    addr_q <= addr;
    din_q  <= din;
    dout_q <= dout_m;
  end

  `SRAM u_sram (.CLK(clk), .CE(ce_q), .WE(we_q), .ADDR(addr_q), .DIN(din_q), .DOUT(dout_m));

  assign dout = dout_q;
endmodule
