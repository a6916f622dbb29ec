// mash_cosim: mash111 for ngspice's d_cosim (Icarus, simulation = "ivlng").
//
// The shim maps the model's d_in / d_out vectors onto the top module's ports in
// declaration order, each port MSB first; one input vector and one output vector keep
// that mapping fixed: d_in[0] is din[26] (frac[19]) ... d_in[26] is din[0] (clk), and
// d_out[0] is dout[3] (P3) ... d_out[3] is dout[0] (P0). benches/cosim.py writes the
// matching deck lines. The time unit is the shim's tick (1 ps).
`timescale 1ps/1ps

module mash_cosim (
    input  wire [26:0] din,    // {frac[19:0], nint[3:0], en, rst_n, clk}
    output wire [3:0]  dout    // P[3:0]
);

    mash111 u_mash (
        .clk   (din[0]),
        .rst_n (din[1]),
        .en    (din[2]),
        .nint  (din[6:3]),
        .frac  (din[26:7]),
        .p     (dout)
    );

endmodule
