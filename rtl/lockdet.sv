// lockdet: lock detector and reference monitor.
//
// CLK_DIV cycles are counted in their own domain as a Gray code, and CLK_REF takes one
// increment a cycle from it; the running difference of the two counts, kept from the start of
// acquisition, gives LOCK after four 256-cycle windows within +-1 and loses it on a move of 4.
// The reference monitor counts REF's half periods (both edges, Gray coded on REF itself) in the
// CLK_DIV domain while LOCK holds. Their count less two a division cycle, centred on the lock
// point, stays within +-1 at any phase the loop can take; leaving it raises the alarm at once,
// and the cycles after it tell a faulty REF from the repeating slip of a lasting frequency error.

module lockdet (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       clk_div,
    input  logic       rst_div_n,
    input  logic       acquire,      // high while lock is sought and held; low clears
    output logic [3:0] div_inc,      // CLK_DIV cycles seen in the last CLK_REF cycle
    output logic       lock,
    output logic       alarm_div,    // REF's count outside the lock point's window (drives OE)
    output logic       alarm_ref,    // the same, synchronised into CLK_REF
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
    // Both REF edges are counted, so that one count step is half a period: the window of three
    // half periods then covers the lock point's whole range with a quarter period to spare.
    function automatic logic [2:0] gray_next(input logic [2:0] gray);
        logic [2:0] bin;
        bin = gray ^ (gray >> 1) ^ (gray >> 2);
        bin = bin + 3'd1;
        gray_next = bin ^ (bin >> 1);
    endfunction

    function automatic logic [2:0] gray_to_bin(input logic [2:0] gray);
        gray_to_bin = gray ^ (gray >> 1) ^ (gray >> 2);
    endfunction

    logic [2:0] rise_gray, fall_gray;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            rise_gray <= '0;
        else
            rise_gray <= gray_next(rise_gray);
    end

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            fall_gray <= '0;
        else
            fall_gray <= gray_next(fall_gray);
    end

    // into CLK_DIV; the half periods of a cycle are registered to keep the level's adder short
    logic [2:0] rise_meta, rise_sync, fall_meta, fall_sync, rise_prev, fall_prev, rises, falls;
    logic [3:0] halves;                              // REF half periods in a division cycle
    logic       lock_meta, armed;

    assign rises = gray_to_bin(rise_sync) - rise_prev;
    assign falls = gray_to_bin(fall_sync) - fall_prev;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            rise_meta <= '0;
            rise_sync <= '0;
            fall_meta <= '0;
            fall_sync <= '0;
            rise_prev <= '0;
            fall_prev <= '0;
            halves    <= 4'd2;
            lock_meta <= 1'b0;
            armed     <= 1'b0;
        end else begin
            rise_meta <= rise_gray;
            rise_sync <= rise_meta;
            fall_meta <= fall_gray;
            fall_sync <= fall_meta;
            rise_prev <= gray_to_bin(rise_sync);
            fall_prev <= gray_to_bin(fall_sync);
            halves    <= {1'b0, rises} + {1'b0, falls};
            lock_meta <= lock;
            armed     <= lock_meta;
        end
    end

    // ---- the count's level against the lock point ------------------------------------------
    // The level is the half periods seen less two a division cycle since arming. Its mean over
    // the first 8 cycles, taken at the lock point, is the centre, taken off the level in the
    // cycle after; from then on any value outside -1..+1 is out. The level stops at the first
    // verdict and moves by at most 12 a cycle, so 8 bits hold it without saturation.
    localparam int CENTRE_CYCLES = 8;

    logic signed [7:0]  level, level_next, centred_next, centre;
    logic signed [11:0] centre_sum;
    logic [3:0]         centring;
    logic               centred;

    assign level_next   = level + $signed({4'b0, halves}) - 8'sd2;
    assign centre       = 8'((centre_sum + 12'sd4) >>> 3);
    assign centred_next = (level - centre) + $signed({4'b0, halves}) - 8'sd2;
    assign centred      = centring == 4'(CENTRE_CYCLES + 1);

    // ---- verdict: reference fault or slip ---------------------------------------------------
    // Out raises the alarm, which clears OE. REF stopped (two division cycles without an edge)
    // or bursting (six half periods in one cycle), or the level three beyond the window within
    // FAST_LAST cycles of the alarm, is a fault at once. Three beyond it later in the watch is a
    // lasting frequency error, whose phase keeps moving: a slip. An edge added or lost moves the
    // level by two at most, and the loop's answer moves it back, so the watch ends in a fault.
    localparam logic [8:0] FAST_LAST = 9'd2;
    localparam logic [8:0] WATCH_LAST = 9'd511;      // a watch of 512 division cycles

    logic       out, far, stopped, burst, quiet, high, verdict, slip_div;
    logic [8:0] since;

    assign out     = centred && (level_next > 8'sd1 || level_next < -8'sd1);
    assign far     = high ? level_next >= 8'sd4 : level_next <= -8'sd4;
    assign stopped = halves == 4'd0 && quiet;
    assign burst   = halves >= 4'd6;
    assign verdict = fault_div || slip_div;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            level      <= '0;
            centre_sum <= '0;
            centring   <= '0;
            quiet      <= 1'b0;
            alarm_div  <= 1'b0;
            fault_div  <= 1'b0;
            slip_div   <= 1'b0;
            high       <= 1'b0;
            since      <= '0;
        end else if (!armed) begin
            level      <= '0;
            centre_sum <= '0;
            centring   <= '0;
            quiet      <= 1'b0;
            alarm_div  <= 1'b0;
            fault_div  <= 1'b0;
            slip_div   <= 1'b0;
            high       <= 1'b0;
            since      <= '0;
        end else begin
            quiet <= halves == 4'd0;

            if (stopped || burst)
                fault_div <= 1'b1;

            if (!centred && !verdict) begin
                centring <= centring + 4'd1;
                level    <= level_next;
                if (centring != '0 && centring <= 4'(CENTRE_CYCLES))
                    centre_sum <= centre_sum + 12'(level);
                if (centring == 4'(CENTRE_CYCLES))
                    level <= centred_next;
            end else if (centred && !verdict) begin
                level <= level_next;
                if (!alarm_div) begin
                    if (out) begin
                        alarm_div <= 1'b1;
                        high      <= level_next > 8'sd0;
                        since     <= '0;
                    end
                end else begin
                    since <= since + 9'd1;
                    if (far) begin
                        if (since < FAST_LAST)
                            fault_div <= 1'b1;
                        else
                            slip_div <= 1'b1;
                    end else if (since == WATCH_LAST) begin
                        fault_div <= 1'b1;
                    end
                end
            end

            if (stopped || burst)
                alarm_div <= 1'b1;
        end
    end

    // verdicts into CLK_REF
    logic alarm_meta, fault_meta, slip_meta;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            alarm_meta <= 1'b0;
            alarm_ref  <= 1'b0;
            fault_meta <= 1'b0;
            fault_ref  <= 1'b0;
            slip_meta  <= 1'b0;
            slip_ref   <= 1'b0;
        end else begin
            alarm_meta <= alarm_div;
            alarm_ref  <= alarm_meta;
            fault_meta <= fault_div;
            fault_ref  <= fault_meta;
            slip_meta  <= slip_div;
            slip_ref   <= slip_meta;
        end
    end

endmodule
