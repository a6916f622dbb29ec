// cal: band calibration, segment recount and band choice.
//
// A calibration forces VL, VM and VH in each band from 0 up and counts CLK_DIV (at modulus 15)
// over 1024 CLK_REF cycles after a 256-cycle settle; it stops at the first band whose VL count
// reaches 1400 MHz, or whose VH count times 1.15 x 1.12 (VH to the rail, and the divider's
// margin) passes the divider's top. A recount measures the two ends of one segment over 8192
// cycles.
// The choice scans the table for the band that holds the word with a 3 % guard and whose VM is
// nearest; a query port gives seq the same tests and the trim's count difference for any word.

module cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  div_inc,
    input  logic [11:0] div_top,           // the divider's top, MHz

    // jobs, one at a time
    input  logic        cal_start,
    input  logic        recount_start,
    input  logic [3:0]  recount_band,
    input  logic        recount_seg,       // 0: VL..VM, 1: VM..VH
    input  logic        choose_start,
    input  logic [23:10] choose_word,      // the word's N x 1024
    output logic        done,              // one cycle at the end of a job
    output logic        dead,              // with done: a count below the live minimum

    // forcing while measuring
    output logic        measuring,
    output logic [3:0]  measure_band,
    output logic [1:0]  measure_fsel,

    // choice
    output logic        found,
    output logic [3:0]  chosen_band,
    output logic        chosen_seg,

    // queries for seq
    input  logic [3:0]  query_band,
    input  logic [23:10] query_word,
    input  logic [23:10] query_from,       // a change's start: both ends must hold
    output logic        query_inband,      // registered
    output logic        query_seg,
    output logic [15:0] query_dc,

    // register readback
    output logic [4:0]  bands,
    output logic        valid,
    output logic [15:0] seg_lo,
    output logic [15:0] seg_hi,
    input  logic [4:0]  read_index,        // band * 2 + (0: VL and VM, 1: VH)
    output logic [31:0] read_data
);

    localparam int          SETTLE = 256;
    localparam int          SHORT_WINDOW = 1024;
    localparam int          LONG_WINDOW = 8192;
    localparam logic [15:0] TOP_COUNT = 16'd956;     // 1400 MHz at modulus 15, 1024 cycles
    localparam logic [8:0]  TOP_PER_COUNT = 9'd483;  // 1.288 x 1.4648 MHz a count = 483 / 256
    localparam logic [15:0] LIVE_SHORT = 16'd16;
    localparam logic [15:0] LIVE_LONG = 16'd128;
    localparam logic [1:0]  FSEL_VL = 2'd0, FSEL_VM = 2'd1, FSEL_VH = 2'd2;

    // ---- table ----------------------------------------------------------------------------
    logic        seg_valid;
    logic [3:0]  seg_band;
    logic        seg_sel;
    logic [11:0] count_vl [16];
    logic [11:0] count_vm [16];
    logic [11:0] count_vh [16];

    // ---- band tests: guard and distance for a word in a band ------------------------------
    function automatic logic holds(input logic [11:0] vl, input logic [11:0] vh,
                                   input logic [13:0] t);
        logic [31:0] t100;
        t100 = 32'(t) * 32'd100;
        holds = (32'(vl) * 32'd1545 <= t100) && (t100 <= 32'(vh) * 32'd1455);
    endfunction

    function automatic logic [15:0] distance(input logic [11:0] vm, input logic [13:0] t);
        logic [15:0] m;
        m = 16'(vm) * 16'd15;
        distance = (16'(t) >= m) ? 16'(t) - m : m - 16'(t);
    endfunction

    function automatic logic upper(input logic [11:0] vm, input logic [13:0] t);
        upper = 16'(t) >= 16'(vm) * 16'd15;
    endfunction

    // ---- queries --------------------------------------------------------------------------
    // The band's counts are registered, and so is the in-band answer: a query of a new band is
    // valid two cycles after the band, and the in-band answer one cycle after the word.
    logic [11:0] q_vl, q_vm, q_vh;
    logic [12:0] q_low, q_high;
    logic        q_listed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_vl         <= '0;
            q_vm         <= '0;
            q_vh         <= '0;
            q_listed     <= 1'b0;
            query_inband <= 1'b0;
        end else begin
            q_vl         <= count_vl[query_band];
            q_vm         <= count_vm[query_band];
            q_vh         <= count_vh[query_band];
            q_listed     <= valid && (5'(query_band) < bands);
            query_inband <= q_listed && holds(q_vl, q_vh, query_word)
                            && holds(q_vl, q_vh, query_from);
        end
    end

    assign query_seg = upper(q_vm, query_word);
    assign q_low  = query_seg ? {1'b0, q_vm} : {1'b0, q_vl};
    assign q_high = query_seg ? {1'b0, q_vh} : {1'b0, q_vm};

    // the recounted segment where it applies, else the table's counts times 8
    always_comb begin
        if (seg_valid && seg_band == query_band && seg_sel == query_seg)
            query_dc = (seg_hi > seg_lo) ? seg_hi - seg_lo : '0;
        else
            query_dc = (q_high > q_low) ? {q_high - q_low, 3'b0} : '0;
    end

    // ---- measurement and scan ----------------------------------------------------------------
    // A count is stored in the cycle after its window, and the scan takes three cycles a band
    // (read, test, compare), so that no path holds a multiplier and a compare in series.
    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, STORE, SCAN_READ, SCAN_TEST, SCAN_KEEP}
        phase_t;

    phase_t      phase;
    logic        long_job;          // recount
    logic [1:0]  point;             // 0: VL, 1: VM, 2: VH
    logic        second;            // recount: high end
    logic [12:0] timer;
    logic [15:0] total;
    logic [16:0] total_sum;
    logic [11:0] total_12;
    logic        over_top;
    logic [3:0]  scan_band;
    logic [15:0] best;
    logic [13:0] scan_word;
    logic [11:0] scan_vl, scan_vm, scan_vh;
    logic        scan_holds, scan_upper;
    logic [15:0] scan_distance;

    assign total_sum = {1'b0, total} + 17'(div_inc);
    assign total_12  = (total[15:12] != '0) ? 12'hFFF : total[11:0];
    assign over_top  = 21'(total_12) * 21'(TOP_PER_COUNT) > {1'b0, div_top, 8'b0};
    assign measuring = (phase == SETTLING) || (phase == COUNTING) || (phase == STORE);
    assign measure_fsel = point;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            long_job      <= 1'b0;
            point         <= FSEL_VL;
            second        <= 1'b0;
            timer         <= '0;
            total         <= '0;
            measure_band  <= '0;
            done          <= 1'b0;
            dead          <= 1'b0;
            bands         <= '0;
            valid         <= 1'b0;
            seg_lo        <= '0;
            seg_hi        <= '0;
            seg_band      <= '0;
            seg_sel       <= 1'b0;
            seg_valid     <= 1'b0;
            found         <= 1'b0;
            chosen_band   <= '0;
            chosen_seg    <= 1'b0;
            scan_band     <= '0;
            best          <= '0;
            scan_word     <= '0;
            scan_vl       <= '0;
            scan_vm       <= '0;
            scan_vh       <= '0;
            scan_holds    <= 1'b0;
            scan_upper    <= 1'b0;
            scan_distance <= '0;
            for (int b = 0; b < 16; b++) begin
                count_vl[b] <= '0;
                count_vm[b] <= '0;
                count_vh[b] <= '0;
            end
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (cal_start) begin
                        for (int b = 0; b < 16; b++) begin
                            count_vl[b] <= '0;
                            count_vm[b] <= '0;
                            count_vh[b] <= '0;
                        end
                        bands        <= '0;
                        valid        <= 1'b0;
                        seg_valid    <= 1'b0;
                        dead         <= 1'b0;
                        long_job     <= 1'b0;
                        measure_band <= '0;
                        point        <= FSEL_VL;
                        timer        <= '0;
                        phase        <= SETTLING;
                    end else if (recount_start) begin
                        seg_valid    <= 1'b0;
                        dead         <= 1'b0;
                        long_job     <= 1'b1;
                        second       <= 1'b0;
                        seg_band     <= recount_band;
                        seg_sel      <= recount_seg;
                        measure_band <= recount_band;
                        point        <= recount_seg ? FSEL_VM : FSEL_VL;
                        timer        <= '0;
                        phase        <= SETTLING;
                    end else if (choose_start) begin
                        found     <= 1'b0;
                        scan_band <= '0;
                        scan_word <= choose_word;
                        best      <= '1;
                        if (bands == '0 || !valid)
                            done <= 1'b1;
                        else
                            phase <= SCAN_READ;
                    end
                end

                SETTLING: begin
                    timer <= timer + 13'd1;
                    if (timer == 13'(SETTLE - 1)) begin
                        timer <= '0;
                        total <= '0;
                        phase <= COUNTING;
                    end
                end

                COUNTING: begin
                    timer <= timer + 13'd1;
                    total <= total_sum[16] ? 16'hFFFF : total_sum[15:0];
                    if (timer == (long_job ? 13'(LONG_WINDOW - 1) : 13'(SHORT_WINDOW - 1)))
                        phase <= STORE;
                end

                STORE: begin
                    timer <= '0;
                    phase <= SETTLING;
                    if (long_job) begin
                        // segment ends
                        if (total < LIVE_LONG) begin
                            dead  <= 1'b1;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else if (!second) begin
                            seg_lo <= total;
                            second <= 1'b1;
                            point  <= point + 2'd1;
                        end else begin
                            seg_hi    <= total;
                            seg_valid <= 1'b1;
                            done      <= 1'b1;
                            phase     <= IDLE;
                        end
                    end else if (total < LIVE_SHORT) begin
                        dead  <= 1'b1;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end else if (point == FSEL_VL && total >= TOP_COUNT) begin
                        // above every channel: this band and those above are not used
                        count_vl[measure_band] <= total_12;
                        valid <= 1'b1;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end else if (point == FSEL_VH && over_top) begin
                        // too near the divider's top: this band and those above are not used
                        count_vh[measure_band] <= total_12;
                        valid <= 1'b1;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end else begin
                        // table entry, saturating at 4095
                        case (point)
                            FSEL_VL: count_vl[measure_band] <= total_12;
                            FSEL_VM: count_vm[measure_band] <= total_12;
                            default: count_vh[measure_band] <= total_12;
                        endcase
                        if (point != FSEL_VH) begin
                            point <= point + 2'd1;
                        end else begin
                            bands <= {1'b0, measure_band} + 5'd1;
                            point <= FSEL_VL;
                            if (measure_band == 4'd15) begin
                                valid <= 1'b1;
                                done  <= 1'b1;
                                phase <= IDLE;
                            end else begin
                                measure_band <= measure_band + 4'd1;
                            end
                        end
                    end
                end

                // nearest VM among the bands that hold the word; ties keep the lower band
                SCAN_READ: begin
                    scan_vl <= count_vl[scan_band];
                    scan_vm <= count_vm[scan_band];
                    scan_vh <= count_vh[scan_band];
                    phase   <= SCAN_TEST;
                end

                SCAN_TEST: begin
                    scan_holds    <= holds(scan_vl, scan_vh, scan_word);
                    scan_distance <= distance(scan_vm, scan_word);
                    scan_upper    <= upper(scan_vm, scan_word);
                    phase         <= SCAN_KEEP;
                end

                SCAN_KEEP: begin
                    if (scan_holds && scan_distance < best) begin
                        best        <= scan_distance;
                        found       <= 1'b1;
                        chosen_band <= scan_band;
                        chosen_seg  <= scan_upper;
                    end
                    scan_band <= scan_band + 4'd1;
                    if (5'(scan_band) == bands - 5'd1) begin
                        done  <= 1'b1;
                        phase <= IDLE;
                    end else begin
                        phase <= SCAN_READ;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // ---- readback -------------------------------------------------------------------------
    logic [3:0] read_band;
    logic       read_high;

    assign read_band = read_index[4:1];
    assign read_high = read_index[0];
    assign read_data = read_high ? {20'b0, count_vh[read_band]}
                                 : {4'b0, count_vm[read_band], 4'b0, count_vl[read_band]};

endmodule
