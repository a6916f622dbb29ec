// poise_logic: the tile's logic under one top.
//
// seq, cal, trim, regs and the reference half of lockdet run on CLK_REF; ramp, mash111 and the
// counting half of lockdet run on CLK_DIV, whose reset seq asserts at once and releases through
// two flops on CLK_DIV. The words cross by toggle and acknowledge, the counts as Gray codes.
// OE takes the reference monitor's alarm, and FORCE its fault, straight from CLK_DIV, so they act
// with CLK_REF stopped; the registers read the copies synchronised into CLK_REF.

module poise_logic (
    input  logic        CLK_REF,
    input  logic        RST_N,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [7:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,
    input  logic        CLK_DIV,
    input  logic        VHI,
    input  logic        VLO,
    output logic        EN,
    output logic [3:0]  BAND,
    output logic [5:0]  ICP,
    output logic        FORCE,
    output logic [1:0]  FSEL,
    output logic        OE,
    output logic [3:0]  P,
    output logic        LOCK
);

    localparam logic [1:0] FSEL_VM = 2'd1;

    // ---- resets ---------------------------------------------------------------------------
    logic rst_ref_meta, rst_ref_n;
    logic rst_div, rst_div_meta, rst_div_n, div_clear_n;

    always_ff @(posedge CLK_REF or negedge RST_N) begin
        if (!RST_N) begin
            rst_ref_meta <= 1'b0;
            rst_ref_n    <= 1'b0;
        end else begin
            rst_ref_meta <= 1'b1;
            rst_ref_n    <= rst_ref_meta;
        end
    end

    // asserted at once by RST_N or seq, released on CLK_DIV
    assign div_clear_n = RST_N && !rst_div;

    always_ff @(posedge CLK_DIV or negedge div_clear_n) begin
        if (!div_clear_n) begin
            rst_div_meta <= 1'b0;
            rst_div_n    <= 1'b0;
        end else begin
            rst_div_meta <= 1'b1;
            rst_div_n    <= rst_div_meta;
        end
    end

    // ---- nets -----------------------------------------------------------------------------
    logic        ctrl_en, ctrl_int, ctrl_ovr, start, change, mode_change, seq_busy, held;
    logic [23:0] word;
    logic [15:0] rate;
    logic [3:0]  override_band;
    logic [5:0]  override_icp;
    logic [11:0] div_top;
    logic [4:0]  state;
    logic        cal_err, div_dead, lock_timeout, int_mode;

    logic [3:0]  div_inc;
    logic        lock, acquire, alarm_div, alarm_ref, fault_div, fault_ref, slip_ref;
    logic        oe_seen, force_seen;
    logic [1:0]  fsel_seen;

    logic        cal_start, recount_start, recount_seg, choose_start;
    logic [3:0]  recount_band;
    logic        cal_done, cal_dead, cal_measuring;
    logic [3:0]  cal_band;
    logic [1:0]  cal_fsel;
    logic        found, chosen_seg;
    logic [3:0]  chosen_band;
    logic [3:0]  query_band;
    logic [23:8] query_word;
    logic [23:10] query_from;
    logic        query_inband, query_seg;
    logic [15:0] query_dc;
    logic [4:0]  bands;
    logic        valid;
    logic [15:0] seg_lo, seg_hi;
    logic [4:0]  cal_index;
    logic [31:0] cal_data;

    logic        trim_start, trim_busy, trim_done;
    logic [5:0]  trim_icp;

    logic        req_toggle, req_frac, req_jump, ack_toggle;
    logic [23:0] req_word;
    logic [15:0] req_rate;
    logic [3:0]  nint;
    logic [19:0] frac;
    logic        frac_en;

    logic        seq_en, seq_force, seq_oe;
    logic [3:0]  seq_band;
    logic [5:0]  seq_icp;
    logic [1:0]  seq_fsel;

    // ---- parts ----------------------------------------------------------------------------
    regs u_regs (
        .clk (CLK_REF), .rst_n (rst_ref_n),
        .psel (PSEL), .penable (PENABLE), .pwrite (PWRITE), .paddr (PADDR), .pwdata (PWDATA),
        .prdata (PRDATA), .pready (PREADY), .pslverr (PSLVERR),
        .ctrl_en, .ctrl_int, .ctrl_ovr, .start, .change, .mode_change, .word, .rate,
        .override_band, .override_icp, .div_top,
        .seq_busy, .held, .state, .lock, .oe (oe_seen), .cal_err, .int_mode, .div_dead,
        .lock_timeout, .ref_fault (fault_ref),
        .en_out (EN), .band_out (BAND), .icp_out (ICP), .fsel_out (fsel_seen), .force_out (force_seen),
        .seg_lo, .seg_hi, .chosen_band, .chosen_seg, .bands, .valid, .cal_index, .cal_data
    );

    seq u_seq (
        .clk (CLK_REF), .rst_n (rst_ref_n),
        .ctrl_en, .ctrl_int, .start, .change, .mode_change, .word, .rate,
        .div_inc, .lock, .slip (slip_ref), .fault (fault_ref), .vhi (VHI), .vlo (VLO),
        .cal_start, .recount_start, .recount_band, .recount_seg, .choose_start,
        .cal_done, .cal_dead, .cal_measuring, .cal_band, .cal_fsel,
        .found, .chosen_band, .chosen_seg, .bands,
        .query_band, .query_word, .query_from, .query_inband, .query_seg,
        .trim_start, .trim_busy, .trim_done, .trim_icp,
        .req_toggle, .req_word, .req_rate, .req_frac, .req_jump, .ack_toggle,
        .en (seq_en), .band (seq_band), .icp (seq_icp), .force_vcp (seq_force),
        .fsel (seq_fsel), .oe (seq_oe), .rst_div, .acquire,
        .state_code (state), .busy (seq_busy), .held, .cal_err, .div_dead, .lock_timeout,
        .int_mode
    );

    cal u_cal (
        .clk (CLK_REF), .rst_n (rst_ref_n), .div_inc, .div_top,
        .cal_start, .recount_start, .recount_band, .recount_seg,
        .choose_start, .choose_word (word[23:10]),
        .done (cal_done), .dead (cal_dead),
        .measuring (cal_measuring), .measure_band (cal_band), .measure_fsel (cal_fsel),
        .found, .chosen_band, .chosen_seg,
        .query_band, .query_word (query_word[23:10]), .query_from, .query_inband, .query_seg,
        .query_dc,
        .bands, .valid, .seg_lo, .seg_hi,
        .read_index (cal_index), .read_data (cal_data)
    );

    trim u_trim (
        .clk (CLK_REF), .rst_n (rst_ref_n),
        .start (trim_start), .word (query_word[23:8]), .dc (query_dc),
        .busy (trim_busy), .done (trim_done), .icp (trim_icp)
    );

    lockdet u_lockdet (
        .clk_ref (CLK_REF), .rst_ref_n, .clk_div (CLK_DIV), .rst_div_n,
        .acquire, .div_inc, .lock, .alarm_div, .alarm_ref, .fault_div, .fault_ref, .slip_ref
    );

    ramp u_ramp (
        .clk (CLK_DIV), .rst_n (rst_div_n),
        .req_toggle, .req_word, .req_rate, .req_frac, .req_jump,
        .ack_toggle, .nint, .frac, .frac_en
    );

    mash111 u_mash (
        .clk (CLK_DIV), .rst_n (rst_div_n),
        .en (frac_en), .nint, .frac, .p (P)
    );

    // ---- outputs --------------------------------------------------------------------------
    // The monitor acts straight from CLK_DIV so that OE drops and VCP is held with REF gone.
    assign EN    = seq_en;
    assign BAND  = ctrl_ovr ? override_band : seq_band;
    assign ICP   = ctrl_ovr ? override_icp : seq_icp;
    assign FORCE = seq_force || fault_div;
    assign FSEL  = fault_div ? FSEL_VM : seq_fsel;
    assign OE    = seq_oe && !alarm_div;
    assign LOCK  = lock;

    // as read in STATUS and TUNE, two CLK_REF cycles later
    assign oe_seen    = seq_oe && !alarm_ref;
    assign force_seen = seq_force || fault_ref;
    assign fsel_seen  = fault_ref ? FSEL_VM : seq_fsel;

endmodule
