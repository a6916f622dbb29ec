// lockdet: lock detector and reference monitor.
//
// CLK_DIV cycles are counted in their own domain as a Gray code, and CLK_REF takes one
// increment a cycle from it; the running difference of the two counts, kept from the start of
// acquisition, gives LOCK after four 256-cycle windows within +-1 and loses it on a move of 4.
// The reference monitor counts REF falling edges (Gray code on CLK_REF's falling edge) in each
// CLK_DIV cycle while LOCK holds. Any count other than one raises the alarm at once; the cycles
// after it tell a faulty REF (an isolated step, or steps in a row) from the repeating slip of a
// lasting frequency error.

module lockdet (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       clk_div,
    input  logic       rst_div_n,
    input  logic       acquire,      // high while lock is sought and held; low clears
    output logic [3:0] div_inc,      // CLK_DIV cycles seen in the last CLK_REF cycle
    output logic       lock,
    output logic       alarm_div,    // a division cycle without exactly one REF fall (drives OE)
    output logic       fault_div,    // reference fault, CLK_DIV domain (drives FORCE)
    output logic       fault_ref,    // the same, synchronised into CLK_REF
    output logic       slip_ref      // a lasting frequency error's slip, in CLK_REF
);

    localparam int WINDOW_BITS = 8;                  // 256-cycle windows
    localparam int LOCK_WINDOWS = 4;
    localparam int LOSS = 4;

    // ---- CLK_DIV cycle count, Gray coded --------------------------------------------------
    logic [3:0] div_bin, div_gray;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            div_bin  <= '0;
            div_gray <= '0;
        end else begin
            div_bin  <= div_bin + 4'd1;
            div_gray <= (div_bin + 4'd1) ^ ((div_bin + 4'd1) >> 1);
        end
    end

    // into CLK_REF
    logic [3:0] div_gray_meta, div_gray_sync, div_seen, div_seen_prev;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            div_gray_meta <= '0;
            div_gray_sync <= '0;
            div_seen_prev <= '0;
        end else begin
            div_gray_meta <= div_gray;
            div_gray_sync <= div_gray_meta;
            div_seen_prev <= div_seen;
        end
    end

    assign div_seen = div_gray_sync ^ (div_gray_sync >> 1) ^ (div_gray_sync >> 2)
                    ^ (div_gray_sync >> 3);

    assign div_inc = div_seen - div_seen_prev;

    // ---- running difference and LOCK ------------------------------------------------------
    logic signed [7:0]        diff;
    logic signed [7:0]        diff_next;
    logic [WINDOW_BITS-1:0]   window;
    logic [2:0]               good;

    assign diff_next = diff + $signed({4'b0, div_inc}) - 8'sd1;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            diff   <= '0;
            window <= '0;
            good   <= '0;
            lock   <= 1'b0;
        end else if (!acquire) begin
            diff   <= '0;
            window <= '0;
            good   <= '0;
            lock   <= 1'b0;
        end else if (!lock) begin
            if (diff_next > 8'sd1 || diff_next < -8'sd1) begin
                // re-anchor: the difference starts again from here
                diff   <= '0;
                window <= '0;
                good   <= '0;
            end else begin
                diff   <= diff_next;
                window <= window + 1'b1;
                if (window == '1) begin
                    if (good == 3'(LOCK_WINDOWS - 1)) begin
                        lock <= 1'b1;
                        diff <= '0;
                        good <= '0;
                    end else begin
                        good <= good + 3'd1;
                    end
                end
            end
        end else begin
            diff <= diff_next;
            if (diff_next >= 8'(LOSS) || diff_next <= -8'(LOSS)) begin
                lock   <= 1'b0;
                diff   <= '0;
                window <= '0;
                good   <= '0;
            end
        end
    end

    // ---- reference monitor ----------------------------------------------------------------
    // REF falling edges are counted because in lock the CLK_DIV rising edges sit on the REF
    // rising edges (within the modulator's few VCO periods), half a period from the falling ones.
    logic [1:0] ref_gray;

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_gray <= '0;
        else
            ref_gray <= {ref_gray[0], ~ref_gray[1]};
    end

    logic [1:0] ref_gray_meta, ref_gray_sync, ref_seen, ref_seen_prev, ref_inc;
    logic       lock_meta, armed;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            ref_gray_meta <= '0;
            ref_gray_sync <= '0;
            ref_seen_prev <= '0;
            lock_meta     <= 1'b0;
            armed         <= 1'b0;
        end else begin
            ref_gray_meta <= ref_gray;
            ref_gray_sync <= ref_gray_meta;
            ref_seen_prev <= ref_seen;
            lock_meta     <= lock;
            armed         <= lock_meta;
        end
    end

    assign ref_seen = {ref_gray_sync[1], ref_gray_sync[1] ^ ref_gray_sync[0]};
    assign ref_inc  = ref_seen - ref_seen_prev;

    // ---- verdict: reference fault or slip ---------------------------------------------------
    // The first division cycle without exactly one REF fall raises the alarm, which clears OE.
    // A second step the same way within STOP_GAP cycles is a stopped or bursting REF. A second
    // step of the net count within WATCH cycles is a lasting frequency error, since its phase
    // keeps moving, while an edge added or lost leaves the count one off and then still.
    localparam logic [2:0] STOP_GAP = 3'd4;
    localparam logic [8:0] WATCH_LAST = 9'd511;         // a watch of 512 division cycles

    logic              odd, ahead, last_ahead, same_way, stopped, alarm_next, verdict;
    logic [2:0]        gap;
    logic [8:0]        watch;
    logic signed [2:0] excess, excess_next;
    logic              slip_div;

    assign odd         = ref_inc != 2'd1;
    assign ahead       = ref_inc[1];
    assign same_way    = alarm_div && ahead == last_ahead && gap < STOP_GAP;
    assign stopped     = odd && (ref_inc == 2'd3 || same_way);
    assign excess_next = (alarm_div ? excess : 3'sd0) + $signed({1'b0, ref_inc}) - 3'sd1;
    assign verdict     = fault_div || slip_div;
    assign alarm_next  = alarm_div || odd;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            alarm_div  <= 1'b0;
            fault_div  <= 1'b0;
            slip_div   <= 1'b0;
            last_ahead <= 1'b0;
            gap        <= '0;
            watch      <= '0;
            excess     <= '0;
        end else if (!armed) begin
            alarm_div  <= 1'b0;
            fault_div  <= 1'b0;
            slip_div   <= 1'b0;
            last_ahead <= 1'b0;
            gap        <= '0;
            watch      <= '0;
            excess     <= '0;
        end else begin
            alarm_div <= alarm_next;

            if (odd) begin
                last_ahead <= ahead;
                gap        <= '0;
            end else if (gap != STOP_GAP) begin
                gap <= gap + 1'b1;
            end

            // stopped or bursting REF
            if (stopped)
                fault_div <= 1'b1;

            if (alarm_next && !verdict) begin
                excess <= excess_next;
                watch  <= watch + 1'b1;
                if (!stopped) begin
                    if (excess_next >= 3'sd2 || excess_next <= -3'sd2)
                        slip_div <= 1'b1;
                    else if (watch == WATCH_LAST)
                        fault_div <= 1'b1;
                end
            end
        end
    end

    // verdicts into CLK_REF
    logic fault_meta, slip_meta;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            fault_meta <= 1'b0;
            fault_ref  <= 1'b0;
            slip_meta  <= 1'b0;
            slip_ref   <= 1'b0;
        end else begin
            fault_meta <= fault_div;
            fault_ref  <= fault_meta;
            slip_meta  <= slip_div;
            slip_ref   <= slip_meta;
        end
    end

endmodule
