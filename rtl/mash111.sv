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
// The stages are pipelined (each adds the previous stage's registered residue), and the z^-2 and
// z^-1 on c1 and c2 restore the classic combination (see the reference paper, Theorem 2: with
// V(z) = 1 - z^-1 the residue e3 sees H(z) = z^-2 (1 - z^-1)^-2, so it is white and uniform with
// mean (M-1)/2 and variance (M^2-1)/12).
//
// CLK_DIV closes at 4.0 ns at the slow corner with one prefix adder between any two registers: the
// dither enters the first adder through a carry-save row, every adder is Kogge-Stone with each
// prefix level a module of its own (mash_sum, mash_prefix), and P takes c3 by carry-select from a
// base formed from the delayed carries beside it.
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

    // ---- stage adders -------------------------------------------------------------------
    logic [W-1:0] acc1, acc2, acc3;                 // residues e1, e2, e3
    logic [W:0]   s1, s2, s3;
    logic         c1, c2, c3;

    // s1 = acc1 + frac + d - d[n-1] (mod 2^21), taken as acc1 + frac + (2^21 - 1) + d + ~d[n-1]:
    // the all-ones word turns the carry-save row into XNOR and OR, ~d[n-1] fills the free LSB of
    // the carry row and d is the carry-in.
    logic [W:0] row_sum, row_carry;

    assign row_sum   = {1'b1, ~(acc1 ^ frac)};
    assign row_carry = {acc1 | frac, ~d_prev};
    mash_sum #(.W(W + 1)) u_sum1 (.a(row_sum), .b(row_carry), .carry_in(d), .sum(s1));
    mash_sum #(.W(W + 1)) u_sum2 (.a({1'b0, acc2}), .b({1'b0, acc1}), .carry_in(1'b0), .sum(s2));
    mash_sum #(.W(W + 1)) u_sum3 (.a({1'b0, acc3}), .b({1'b0, acc2}), .carry_in(1'b0), .sum(s3));
    assign c1 = en & s1[W];
    assign c2 = en & s2[W];
    assign c3 = en & s3[W];

    // ---- digital combination ------------------------------------------------------------
    logic       c1_d1, c1_d2;                        // c1 delayed by 1, 2
    logic       c2_d1, c2_d2;
    logic       c3_d1, c3_d2;
    logic [3:0] nint_d1, nint_d2;                    // Nint delayed by L = 2
    logic [3:0] base, base_plus;                     // P without c3, and with it
    logic [3:0] p_next;

    // y = c3 + (c1_d2 + c2_d1 - c2_d2 - 2 c3_d1 + c3_d2), the bracket in [-3, +3]
    assign base      = nint_d2 + {3'b0, c1_d2} + {3'b0, c2_d1} - {3'b0, c2_d2}
                     - {2'b0, c3_d1, 1'b0} + {3'b0, c3_d2};    // modulo 16
    assign base_plus = base + 4'd1;
    assign p_next    = c3 ? base_plus : base;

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

// The adders' modules share this file, so that every user of mash111 reads one file.
/* verilator lint_off DECLFILENAME */

// Kogge-Stone sum of two words and a carry-in, modulo 2^W. Each prefix level is a module of its
// own because the flow's abc runs on each module alone and so maps a level as one gate a bit:
// given the whole network, it folded the first accumulator's sum into 13 levels of wide gates,
// and CLK_DIV missed by 0.18 ns once routed.
module mash_sum #(parameter int W = 21) (
    input  logic [W-1:0] a,
    input  logic [W-1:0] b,
    input  logic         carry_in,
    output logic [W-1:0] sum
);

    localparam int LEVELS = $clog2(W);

    logic [W-1:0] half;
    logic [W-1:0] generates [LEVELS + 1];
    logic [W-1:0] propagates [LEVELS + 1];

    assign half          = a ^ b;
    assign generates[0]  = (a & b) | {{(W - 1){1'b0}}, half[0] & carry_in};
    assign propagates[0] = half;

    for (genvar level = 0; level < LEVELS; level++) begin : g_level
        mash_prefix #(.W(W), .SPAN(1 << level)) u_prefix (
            .generate_in(generates[level]), .propagate_in(propagates[level]),
            .generate_out(generates[level + 1]), .propagate_out(propagates[level + 1]));
    end

    assign sum = half ^ {generates[LEVELS][W-2:0], carry_in};

endmodule

// one level of the prefix network: bit i takes in bit i - SPAN
module mash_prefix #(parameter int W = 21, parameter int SPAN = 1) (
    input  logic [W-1:0] generate_in,
    input  logic [W-1:0] propagate_in,
    output logic [W-1:0] generate_out,
    output logic [W-1:0] propagate_out
);

    for (genvar i = 0; i < W; i++) begin : g_bit
        if (i >= SPAN) begin : g_combine
            assign generate_out[i]  = generate_in[i] | (propagate_in[i] & generate_in[i - SPAN]);
            assign propagate_out[i] = propagate_in[i] & propagate_in[i - SPAN];
        end else begin : g_pass
            assign generate_out[i]  = generate_in[i];
            assign propagate_out[i] = propagate_in[i];
        end
    end

endmodule

/* verilator lint_on DECLFILENAME */
