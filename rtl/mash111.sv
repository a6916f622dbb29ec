// mash111: digital-combination MASH 1-1-1 with first-order shaped LSB dither.
//
// Clock: CLK_DIV, rising edge. Reset: asynchronous, active low; the flops restart from the
// cleared state (accumulators zero, d[n-1] = 0, LFSR at its seed) and P = 15 (R10).
//
// Word: N = nint + frac / 2^20. With en high (fractional mode) the logic upstream never
// hands frac = 0 (it applies F = 1 instead), so the first input x is never negative.
//
//   dither    x[n]  = frac[n] + d[n] - d[n-1]             V(z) = 1 - z^-1, x in [0, 2^20]
//   stage 1   M c1  = x - (1 - z^-1) e1                   first adder 21 bits
//   stage 2   M c2  = z^-1 e1 - (1 - z^-1) e2             adds e1 as registered (pipelined)
//   stage 3   M c3  = z^-1 e2 - (1 - z^-1) e3
//   combine   y     = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3
//                   = z^-2 x / M - (1 - z^-1)^3 e3 / M,   y in [-3, +4]
//   output    P[n]  = nint[n - L] + y[n],  L = 2          (R2: Nint waits for its fraction)
//
// The stages are pipelined (each adds the previous stage's registered residue), so the
// longest path is one 20-bit carry plus the 4-bit sum into the P register; the z^-2 and
// z^-1 on c1 and c2 restore the classic combination (see the reference paper, Theorem 2:
// with V(z) = 1 - z^-1 the residue e3 sees H(z) = z^-2 (1 - z^-1)^-2, so it is white and
// uniform with mean (M-1)/2 and variance (M^2-1)/12).
//
// en low (integer mode): x is not used, the accumulators are held cleared, the carry
// pipeline empties, the LFSR rests at its seed and d[n-1] = 0; after L cycles P = nint
// (delayed by the same L, so the latency never changes with the mode).
// The word sampled at edge n reaches P at edge n + 2; after reset P stays 15 for those two
// cycles while the Nint delay line fills.

module mash111 (
    input  logic        clk,     // CLK_DIV
    input  logic        rst_n,   // asynchronous, active low
    input  logic        en,      // 1: fractional mode, 0: integer mode (P = nint)
    input  logic [3:0]  nint,    // integer part of N, 7..10
    input  logic [19:0] frac,    // fractional part, F / 2^20 (>= 1 when en is high)
    output logic [3:0]  p        // modulus for the divider, registered
);

    localparam int          W        = 20;            // accumulator width, M = 2^20
    localparam int          LW       = 23;            // LFSR length: x^23 + x^18 + 1
    localparam logic [22:0] SEED     = 23'h2A55C3;    // any non-zero state
    localparam logic [3:0]  P_RESET  = 4'd15;         // modulus in reset (R10)

    // ---- dither source: Fibonacci LFSR, maximal length 2^23 - 1 -----------------------
    logic [LW-1:0] lfsr;
    logic          d, d_prev;
    logic          feedback;

    assign d        = lfsr[LW-1];
    // the all-zero state (never on the sequence) is left at the next edge
    assign feedback = (lfsr[22] ^ lfsr[17]) | (lfsr == '0);

    // ---- stage inputs and adders --------------------------------------------------------
    logic [W-1:0] acc1, acc2, acc3;                 // residues e1, e2, e3
    logic [W:0]   x;                                // F + d[n] - d[n-1], 0 .. 2^20
    logic [W:0]   s1, s2, s3;
    logic         c1, c2, c3;

    assign x  = {1'b0, frac} + {{W{1'b0}}, d} - {{W{1'b0}}, d_prev};
    assign s1 = {1'b0, acc1} + x;                   // first adder: 21 bits
    assign s2 = {1'b0, acc2} + {1'b0, acc1};
    assign s3 = {1'b0, acc3} + {1'b0, acc2};
    assign c1 = en & s1[W];
    assign c2 = en & s2[W];
    assign c3 = en & s3[W];

    // ---- digital combination ------------------------------------------------------------
    logic       c1_d1, c1_d2;                        // c1 delayed by 1, 2
    logic       c2_d1, c2_d2;
    logic       c3_d1, c3_d2;
    logic [3:0] nint_d1, nint_d2;                    // Nint delayed by L = 2
    logic signed [4:0] y;                            // -3 .. +4
    logic [3:0] p_next;

    assign y = $signed({4'b0, c1_d2})
             + $signed({4'b0, c2_d1}) - $signed({4'b0, c2_d2})
             + $signed({4'b0, c3}) - $signed({3'b0, c3_d1, 1'b0}) + $signed({4'b0, c3_d2});
    assign p_next = 4'({1'b0, nint_d2} + y);        // taken modulo 16

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr    <= SEED;
            d_prev  <= 1'b0;
            acc1    <= '0;
            acc2    <= '0;
            acc3    <= '0;
            c1_d1   <= 1'b0;
            c1_d2   <= 1'b0;
            c2_d1   <= 1'b0;
            c2_d2   <= 1'b0;
            c3_d1   <= 1'b0;
            c3_d2   <= 1'b0;
            nint_d1 <= P_RESET;
            nint_d2 <= P_RESET;
            p       <= P_RESET;
        end else begin
            if (en) begin
                lfsr   <= {lfsr[LW-2:0], feedback};
                d_prev <= d;
                acc1   <= s1[W-1:0];
                acc2   <= s2[W-1:0];
                acc3   <= s3[W-1:0];
            end else begin
                lfsr   <= SEED;
                d_prev <= 1'b0;
                acc1   <= '0;
                acc2   <= '0;
                acc3   <= '0;
            end
            c1_d1   <= c1;
            c1_d2   <= c1_d1;
            c2_d1   <= c2;
            c2_d2   <= c2_d1;
            c3_d1   <= c3;
            c3_d2   <= c3_d1;
            nint_d1 <= nint;
            nint_d2 <= nint_d1;
            p       <= p_next;
        end
    end

endmodule
