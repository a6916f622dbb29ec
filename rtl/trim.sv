// trim: pump code for a word and a segment's count difference.
//
// ICP = round(K N / Kvco_local) in integers: q = floor((K_TRIM W[23:8] + dc 2^15) / (dc 2^16)),
// clamped to 1..63, where dc is the segment's count difference over 8192 cycles at modulus 15.
// The inputs are registered, the numerator is formed over two cycles, and since
// floor(n / (dc 2^16)) = floor(floor(n / 2^16) / dc) a restoring division of the numerator's
// upper 16 bits by dc gives q, one bit a cycle.

module trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,       // one cycle; word and dc are sampled
    input  logic [23:8] word,        // the word above its 8 low bits
    input  logic [15:0] dc,
    output logic        busy,        // from the cycle after start until done
    output logic        done,        // one cycle, icp valid from then on
    output logic [5:0]  icp
);

    // fc = 1.9 MHz with R1 = 11 kohm, 1.02 uA of settled charge per phase error a code and a
    // 0.3 V segment: 1743.25 N / dc, times 16
    localparam logic [15:0] K_TRIM = 16'd27892;

    typedef enum logic [2:0] {IDLE, PRODUCT, NUMERATOR, DIVIDE, CLAMP} phase_t;

    phase_t      phase;
    logic [15:0] word_reg, dc_reg, upper;
    logic [31:0] product;
    logic [32:0] numerator;
    logic [15:0] remainder;
    logic [16:0] trial;
    logic [15:0] quotient;
    logic [3:0]  bit_index;

    assign numerator = {1'b0, product} + {2'b0, dc_reg, 15'b0};
    assign trial     = {remainder, upper[bit_index]} - {1'b0, dc_reg};
    assign busy      = (phase != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            word_reg  <= '0;
            dc_reg    <= '0;
            upper     <= '0;
            product   <= '0;
            remainder <= '0;
            quotient  <= '0;
            bit_index <= '0;
            done      <= 1'b0;
            icp       <= 6'd32;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start) begin
                        word_reg <= word;
                        dc_reg   <= dc;
                        phase    <= PRODUCT;
                    end
                end

                PRODUCT: begin
                    product <= 32'(K_TRIM) * 32'(word_reg);
                    phase   <= NUMERATOR;
                end

                NUMERATOR: begin
                    upper     <= 16'(numerator >> 16);
                    remainder <= '0;
                    quotient  <= '0;
                    bit_index <= 4'd15;
                    phase     <= DIVIDE;
                end

                // one quotient bit a cycle, from bit 15 down
                DIVIDE: begin
                    if (!trial[16]) begin
                        remainder           <= trial[15:0];
                        quotient[bit_index] <= 1'b1;
                    end else begin
                        remainder <= {remainder[14:0], upper[bit_index]};
                    end
                    if (bit_index == '0)
                        phase <= CLAMP;
                    else
                        bit_index <= bit_index - 4'd1;
                end

                // clamp to 1..63
                CLAMP: begin
                    if (dc_reg == '0 || quotient > 16'd63)
                        icp <= 6'd63;
                    else if (quotient == '0)
                        icp <= 6'd1;
                    else
                        icp <= quotient[5:0];
                    done  <= 1'b1;
                    phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
