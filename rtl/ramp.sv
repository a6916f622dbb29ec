// ramp: the word on CLK_DIV, stepped from the old to the new word.
//
// seq holds a target word, rate, mode and jump flag steady and flips req_toggle; two flops
// bring the toggle over, and the request is copied. A jump loads the target at once; otherwise
// two cycles find the direction and the distance, and the word then moves by the rate each
// CLK_DIV cycle until less than one step remains, when it is loaded with the target itself.
// ack_toggle flips when the word handed to mash111 equals the target; F = 0 goes out as F = 1.

module ramp (
    input  logic        clk,           // CLK_DIV
    input  logic        rst_n,
    input  logic        req_toggle,    // CLK_REF domain
    input  logic [23:0] req_word,      // held by seq from the toggle to the acknowledge
    input  logic [15:0] req_rate,
    input  logic        req_frac,      // 1: fractional mode
    input  logic        req_jump,      // 1: load the word at once (OE low)
    output logic        ack_toggle,
    output logic [3:0]  nint,
    output logic [19:0] frac,
    output logic        frac_en
);

    localparam logic [23:0] WORD_RESET = 24'hF00000;   // P = 15, integer

    typedef enum logic [2:0] {IDLE, SPLIT, MEASURE, RUN, FINAL} phase_t;

    phase_t      phase;
    logic        toggle_meta, toggle_sync, toggle_seen;
    logic [23:0] target;
    logic [15:0] rate;
    logic        frac_mode, up;

    // The accumulator and the distance left are kept as 8 high and 16 low bits with the carry
    // (or borrow) between them registered, so no carry chain is longer than 17 bits; the output
    // register after them adds the pending carry. Every low-half add is a prefix adder with
    // registered operands, and whether the next cycle takes a whole step is registered a cycle
    // ahead (the distance against twice the rate), so no compare sits in front of the ~60 flops it
    // enables.
    logic [7:0]  acc_hi, left_hi;
    logic [15:0] acc_lo, left_lo;
    logic        acc_carry, left_borrow;
    logic [15:0] step;                 // rate going up, ~rate going down (carry-in 1)
    logic        full_step;            // the distance left is at least the rate

    // Kogge-Stone carries of two 16-bit words and a carry-in: [i] is the carry out of bit i
    function automatic logic [15:0] prefix_carries(input logic [15:0] a, input logic [15:0] b,
                                                    input logic carry_in);
        logic [15:0] generates, propagates;
        generates  = a & b;
        propagates = a ^ b;
        generates[0] = generates[0] | (propagates[0] & carry_in);
        for (int span = 1; span < 16; span = span * 2) begin
            for (int i = 15; i >= span; i--) begin
                generates[i] = generates[i] | (propagates[i] & generates[i - span]);
                propagates[i] = propagates[i] & propagates[i - span];
            end
        end
        prefix_carries = generates;
    endfunction

    // 16-bit sum with its carry out on top
    function automatic logic [16:0] prefix_sum(input logic [15:0] a, input logic [15:0] b,
                                                input logic carry_in);
        logic [15:0] carries;
        carries = prefix_carries(a, b, carry_in);
        prefix_sum = {carries[15], a ^ b ^ {carries[14:0], carry_in}};
    endfunction

    // a >= b over 17 bits: the carry out of a + ~b + 1, by the same prefix tree
    function automatic logic not_below(input logic [16:0] a, input logic [16:0] b);
        logic [16:0] generates, propagates;
        generates  = a & ~b;
        propagates = ~(a ^ b);
        generates[0] = generates[0] | propagates[0];
        for (int span = 1; span <= 16; span = span * 2) begin
            for (int i = 16; i >= span; i--) begin
                generates[i] = generates[i] | (propagates[i] & generates[i - span]);
                propagates[i] = propagates[i] & propagates[i - span];
            end
        end
        not_below = generates[16];
    endfunction

    // distance split: low and high differences in SPLIT, the distance in MEASURE
    logic [16:0] diff_lo_up, diff_lo_down;          // [16]: borrow
    logic [7:0]  diff_hi_up, diff_hi_down;
    logic        hi_greater, hi_equal;
    logic [16:0] lo_up_sum, lo_down_sum;

    assign lo_up_sum   = prefix_sum(target[15:0], ~acc_lo, 1'b1);
    assign lo_down_sum = prefix_sum(acc_lo, ~target[15:0], 1'b1);

    // MEASURE: direction, distance, first step
    logic        going_up, first_borrow, first_full;
    logic [7:0]  first_hi;

    assign going_up     = hi_greater || (hi_equal && diff_lo_down[16]);
    assign first_hi     = going_up ? diff_hi_up : diff_hi_down;
    assign first_borrow = going_up ? diff_lo_up[16] : diff_lo_down[16];
    assign first_full   = (rate != '0)
                       && ((first_hi > 8'd1) || (first_hi == 8'd1 && !first_borrow)
                           || (going_up ? not_below({1'b0, diff_lo_up[15:0]}, {1'b0, rate})
                                        : not_below({1'b0, diff_lo_down[15:0]}, {1'b0, rate})));

    // RUN: step, and the look-ahead on the distance after it (left - rate >= rate)
    logic [16:0] acc_sum, left_sum;
    logic        hi_one, hi_two_up, next_full;
    logic [7:0]  word_hi;

    assign acc_sum   = prefix_sum(acc_lo, step, !up);
    assign left_sum  = prefix_sum(left_lo, ~rate, 1'b1);
    assign hi_one    = (left_hi == 8'd1 && !left_borrow) || (left_hi == 8'd2 && left_borrow);
    assign hi_two_up = (left_hi > 8'd2) || (left_hi == 8'd2 && !left_borrow);
    assign next_full = (rate != '0) && (hi_two_up || not_below({hi_one, left_lo}, {rate, 1'b0}));
    assign word_hi   = !acc_carry ? acc_hi : up ? acc_hi + 8'd1 : acc_hi - 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            toggle_meta    <= 1'b0;
            toggle_sync    <= 1'b0;
            toggle_seen    <= 1'b0;
            target         <= WORD_RESET;
            rate           <= '0;
            frac_mode      <= 1'b0;
            up             <= 1'b0;
            acc_hi         <= WORD_RESET[23:16];
            acc_lo         <= WORD_RESET[15:0];
            acc_carry      <= 1'b0;
            left_hi        <= '0;
            left_lo        <= '0;
            left_borrow    <= 1'b0;
            diff_lo_up     <= '0;
            diff_lo_down   <= '0;
            diff_hi_up     <= '0;
            diff_hi_down   <= '0;
            hi_greater     <= 1'b0;
            hi_equal       <= 1'b0;
            step           <= '0;
            full_step      <= 1'b0;
            ack_toggle     <= 1'b0;
        end else begin
            toggle_meta <= req_toggle;
            toggle_sync <= toggle_meta;

            case (phase)
                IDLE: begin
                    // new request
                    if (toggle_sync != toggle_seen) begin
                        toggle_seen <= toggle_sync;
                        target      <= req_word;
                        rate        <= req_rate;
                        frac_mode   <= req_frac;
                        if (req_jump) begin
                            acc_hi    <= req_word[23:16];
                            acc_lo    <= req_word[15:0];
                            acc_carry <= 1'b0;
                            phase     <= FINAL;
                        end else begin
                            phase <= SPLIT;
                        end
                    end
                end

                SPLIT: begin
                    diff_lo_up   <= {!lo_up_sum[16], lo_up_sum[15:0]};
                    diff_lo_down <= {!lo_down_sum[16], lo_down_sum[15:0]};
                    diff_hi_up   <= target[23:16] - acc_hi;
                    diff_hi_down <= acc_hi - target[23:16];
                    hi_greater   <= target[23:16] > acc_hi;
                    hi_equal     <= target[23:16] == acc_hi;
                    phase        <= MEASURE;
                end

                MEASURE: begin
                    up          <= going_up;
                    step        <= going_up ? rate : ~rate;
                    left_lo     <= going_up ? diff_lo_up[15:0] : diff_lo_down[15:0];
                    left_hi     <= first_hi - {7'b0, first_borrow};
                    left_borrow <= 1'b0;
                    full_step   <= first_full;
                    phase       <= RUN;
                end

                RUN: begin
                    // less than a step left: the target itself (a whole step is below)
                    if (!full_step) begin
                        acc_hi    <= target[23:16];
                        acc_lo    <= target[15:0];
                        acc_carry <= 1'b0;
                        phase     <= FINAL;
                    end
                end

                FINAL: begin
                    // the word register takes the target at this edge: acknowledge it
                    ack_toggle <= ~ack_toggle;
                    phase      <= IDLE;
                end

                default: phase <= IDLE;
            endcase

            // A whole step. full_step is set only in MEASURE and RUN and clears before FINAL, so
            // it alone enables the step, and the adders' results pass one mux to their flops.
            if (full_step) begin
                acc_lo      <= acc_sum[15:0];
                acc_carry   <= acc_sum[16] ^ !up;
                acc_hi      <= word_hi;
                left_lo     <= left_sum[15:0];
                left_borrow <= !left_sum[16];
                left_hi     <= left_hi - {7'b0, left_borrow};
                full_step   <= next_full;
            end
        end
    end

    // handed word, registered; never F = 0 in fractional mode
    logic [19:0] frac_next;
    assign frac_next = {word_hi[3:0], acc_lo};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nint    <= WORD_RESET[23:20];
            frac    <= WORD_RESET[19:0];
            frac_en <= 1'b0;
        end else begin
            nint    <= word_hi[7:4];
            frac    <= (frac_mode && frac_next == '0) ? 20'd1 : frac_next;
            frac_en <= frac_mode;
        end
    end

endmodule
