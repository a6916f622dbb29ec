// The behavioural loop's logic under ngspice's d_cosim (Icarus): the modulator on CLK_DIV and
// an ideal programmable divider on the VCO clock, a bench model that stands for the transistor
// MMD and retiming flop. One input vector and one output vector, as d_cosim's bridges want; the
// deck lists the nodes MSB first, and bridges div_out to the analog CLK_DIV node and back.
//   din  = {frac[19:0], nint[3:0], en, rst_n, clk_div, vco}
//   dout = {p[3:0], div_out}
// With the transistor divider the loop bench uses the modulator's own wrapper, rtl/mash_cosim.sv.
// DIV_DELAY_PS (iverilog -D) is the measured transistor divider's delay from the VCO edge to
// CLK_DIV, less the bridge and clock driver that follow in the deck.
`timescale 1ps/1ps
`ifndef DIV_DELAY_PS
`define DIV_DELAY_PS 0
`endif
module loop_cosim (input [27:0] din, output [4:0] dout);
  wire        vco     = din[0];
  wire        clk_div = din[1];
  wire        rst_n   = din[2];
  wire        en      = din[3];
  wire [3:0]  nint    = din[7:4];
  wire [19:0] frac    = din[27:8];
  wire [3:0]  p;

  mash111 u_mash (.clk(clk_div), .rst_n(rst_n), .en(en), .nint(nint), .frac(frac), .p(p));

  // Ideal divider: a cycle of P VCO periods (P < 4 counts as 4, as the transistor MMD does),
  // output high for the first two VCO periods of each cycle, P taken at the cycle's start.
  reg [3:0] cnt;
  reg       out;
  wire [3:0] p_eff = (p < 4'd4) ? 4'd4 : p;
  always @(posedge vco or negedge rst_n)
    if (!rst_n) begin
      cnt <= 4'd1;
      out <= 1'b0;
    end else if (cnt <= 4'd1) begin
      cnt <= p_eff;
      out <= 1'b1;
    end else begin
      cnt <= cnt - 4'd1;
      out <= (cnt > p_eff - 4'd1) ? 1'b1 : 1'b0;
    end

  wire out_late;
  assign #(`DIV_DELAY_PS) out_late = out;

  assign dout = {p, out_late};
endmodule
