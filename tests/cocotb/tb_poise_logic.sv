// Closed-loop testbench top: poise_logic with its inputs as variables that cocotb drives, and
// the 100 MHz reference. REF is this clock, or the bench's own edges (ref_pin) while ref_ext is
// high; the clock lives here so that it runs on between cocotb tests.
`timescale 1ns / 1ps

module tb_poise_logic;

    logic        ref_clk = 1'b0;
    logic        ref_ext = 1'b0;
    logic        ref_pin = 1'b0;
    logic        RST_N, PSEL, PENABLE, PWRITE, CLK_DIV, VHI, VLO;
    logic [7:0]  PADDR;
    logic [31:0] PWDATA;
    wire  [31:0] PRDATA;
    wire         PREADY, PSLVERR, EN, FORCE, OE, LOCK;
    wire  [3:0]  BAND, P;
    wire  [5:0]  ICP;
    wire  [1:0]  FSEL;
    wire         CLK_REF;

    always #5 ref_clk = ~ref_clk;

    assign CLK_REF = ref_ext ? ref_pin : ref_clk;

    poise_logic u_logic (
        .CLK_REF, .RST_N, .PSEL, .PENABLE, .PWRITE, .PADDR, .PWDATA, .PRDATA, .PREADY, .PSLVERR,
        .CLK_DIV, .VHI, .VLO, .EN, .BAND, .ICP, .FORCE, .FSEL, .OE, .P, .LOCK
    );

endmodule
