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
    // (or borrow) between them registered, so no carry chain is longer than 17 bits and CLK_DIV
    // meets 4 ns; the output register after them adds the pending carry.
    logic [7:0]  acc_hi, left_hi;
    logic [15:0] acc_lo, left_lo;
    logic        acc_carry, left_borrow;

    // distance split: low halves and high-half compare in SPLIT, high halves in MEASURE
    logic [16:0] diff_lo_up, diff_lo_down;
    logic        hi_greater, hi_equal, lo_greater;

    // step
    logic [16:0] acc_lo_next, left_lo_next;
    logic        full_step;
    logic [7:0]  word_hi;

    assign full_step    = (rate != '0)
                       && ((left_hi > 8'd1) || (left_hi == 8'd1 && !left_borrow) || (left_lo >= rate));
    assign acc_lo_next  = up ? {1'b0, acc_lo} + {1'b0, rate} : {1'b0, acc_lo} - {1'b0, rate};
    assign left_lo_next = {1'b0, left_lo} - {1'b0, rate};
    assign word_hi      = !acc_carry ? acc_hi : up ? acc_hi + 8'd1 : acc_hi - 8'd1;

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
            hi_greater     <= 1'b0;
            hi_equal       <= 1'b0;
            lo_greater     <= 1'b0;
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
                    diff_lo_up     <= {1'b0, target[15:0]} - {1'b0, acc_lo};
                    diff_lo_down   <= {1'b0, acc_lo} - {1'b0, target[15:0]};
                    hi_greater     <= target[23:16] > acc_hi;
                    hi_equal       <= target[23:16] == acc_hi;
                    lo_greater     <= target[15:0] > acc_lo;
                    phase          <= MEASURE;
                end

                MEASURE: begin
                    up          <= hi_greater || (hi_equal && lo_greater);
                    left_borrow <= 1'b0;
                    if (hi_greater || (hi_equal && lo_greater)) begin
                        left_lo <= diff_lo_up[15:0];
                        left_hi <= target[23:16] - acc_hi - {7'b0, diff_lo_up[16]};
                    end else begin
                        left_lo <= diff_lo_down[15:0];
                        left_hi <= acc_hi - target[23:16] - {7'b0, diff_lo_down[16]};
                    end
                    phase <= RUN;
                end

                RUN: begin
                    if (full_step) begin
                        acc_lo      <= acc_lo_next[15:0];
                        acc_carry   <= acc_lo_next[16];
                        acc_hi      <= word_hi;
                        left_lo     <= left_lo_next[15:0];
                        left_borrow <= left_lo_next[16];
                        left_hi     <= left_hi - {7'b0, left_borrow};
                    end else begin
                        // less than a step left: the target itself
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
