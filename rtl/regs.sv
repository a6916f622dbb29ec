// regs: the APB-like register block on CLK_REF.
//
// Addresses, fields and resets come from poise_regs_pkg (generated from the SystemRDL map).
// A write is taken on the edge that ends its access phase; a refused write (read-only or
// unmapped address, WORD out of 7.0..10.0, RATE = 0, or WORD, RAMP and INT while BUSY) changes
// nothing, raises PSLVERR in that phase and sets the sticky WR_ERR.

module regs (
    input  logic        clk,
    input  logic        rst_n,

    // register port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        ctrl_en,
    output logic        ctrl_int,
    output logic        ctrl_ovr,
    output logic        start,          // one cycle
    output logic        change,         // one cycle: a new word while the channel is held
    output logic        mode_change,    // one cycle: INT written with a new value while held
    output logic [23:0] word,
    output logic [15:0] rate,
    output logic [3:0]  override_band,
    output logic [5:0]  override_icp,
    output logic [11:0] div_top,        // the divider's top, MHz

    // state
    input  logic        seq_busy,
    input  logic        held,
    input  logic [4:0]  state,
    input  logic        lock,
    input  logic        oe,
    input  logic        cal_err,
    input  logic        int_mode,
    input  logic        div_dead,
    input  logic        lock_timeout,
    input  logic        ref_fault,
    input  logic        en_out,
    input  logic [3:0]  band_out,
    input  logic [5:0]  icp_out,
    input  logic [1:0]  fsel_out,
    input  logic        force_out,
    input  logic [15:0] seg_lo,
    input  logic [15:0] seg_hi,
    input  logic [3:0]  chosen_band,
    input  logic        chosen_seg,
    input  logic [4:0]  bands,
    input  logic        valid,
    output logic [4:0]  cal_index,
    input  logic [31:0] cal_data
);

    localparam logic [23:0] WORD_MIN = 24'h700000;    // N = 7.0
    localparam logic [23:0] WORD_MAX = 24'hA00000;    // N = 10.0

    logic        busy, write, pending, wr_err, ref_fault_seen, ref_fault_prev;
    logic        in_table, aligned, new_int, refused;
    logic [23:0] new_word;
    logic [15:0] new_rate;

    assign write    = psel && penable && pwrite;
    assign in_table = paddr[7];
    assign aligned  = (paddr[1:0] == 2'b00);
    assign new_int  = pwdata[poise_regs_pkg::CTRL_INT_LSB];
    assign new_word = pwdata[23:0];
    assign new_rate = pwdata[poise_regs_pkg::RAMP_RATE_LSB +: poise_regs_pkg::RAMP_RATE_WIDTH];
    assign busy     = seq_busy || pending;
    assign pready   = 1'b1;

    // ---- write checks ---------------------------------------------------------------------
    always_comb begin
        if (!aligned)
            refused = 1'b1;
        else
            case (paddr)
                poise_regs_pkg::ADDR_CTRL:     refused = busy && (new_int != ctrl_int);
                poise_regs_pkg::ADDR_WORD:
                    refused = busy || new_word < WORD_MIN || new_word > WORD_MAX;
                poise_regs_pkg::ADDR_RAMP:     refused = busy || new_rate == '0;
                poise_regs_pkg::ADDR_OVERRIDE,
                poise_regs_pkg::ADDR_DIVTOP:   refused = 1'b0;
                default:       refused = 1'b1;          // read-only or unmapped
            endcase
    end

    assign pslverr = write && refused;

    // ---- registers ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_en        <= poise_regs_pkg::CTRL_RESET[poise_regs_pkg::CTRL_EN_LSB];
            ctrl_int       <= poise_regs_pkg::CTRL_RESET[poise_regs_pkg::CTRL_INT_LSB];
            ctrl_ovr       <= poise_regs_pkg::CTRL_RESET[poise_regs_pkg::CTRL_OVR_LSB];
            start          <= 1'b0;
            change         <= 1'b0;
            mode_change    <= 1'b0;
            pending        <= 1'b0;
            word           <= poise_regs_pkg::WORD_RESET[23:0];
            rate           <= poise_regs_pkg::RAMP_RESET[poise_regs_pkg::RAMP_RATE_LSB
                                                      +: poise_regs_pkg::RAMP_RATE_WIDTH];
            override_band  <= poise_regs_pkg::OVERRIDE_RESET[poise_regs_pkg::OVERRIDE_BAND_LSB
                                                          +: poise_regs_pkg::OVERRIDE_BAND_WIDTH];
            override_icp   <= poise_regs_pkg::OVERRIDE_RESET[poise_regs_pkg::OVERRIDE_ICP_LSB
                                                          +: poise_regs_pkg::OVERRIDE_ICP_WIDTH];
            div_top        <= poise_regs_pkg::DIVTOP_RESET[poise_regs_pkg::DIVTOP_MHZ_LSB
                                                        +: poise_regs_pkg::DIVTOP_MHZ_WIDTH];
            wr_err         <= 1'b0;
            ref_fault_seen <= 1'b0;
            ref_fault_prev <= 1'b0;
        end else begin
            start          <= 1'b0;
            change         <= 1'b0;
            mode_change    <= 1'b0;
            pending        <= 1'b0;
            ref_fault_prev <= ref_fault;

            if (write && refused)
                wr_err <= 1'b1;

            if (write && !refused) begin
                case (paddr)
                    poise_regs_pkg::ADDR_CTRL: begin
                        ctrl_en  <= pwdata[poise_regs_pkg::CTRL_EN_LSB];
                        ctrl_int <= pwdata[poise_regs_pkg::CTRL_INT_LSB];
                        ctrl_ovr <= pwdata[poise_regs_pkg::CTRL_OVR_LSB];
                        start    <= pwdata[poise_regs_pkg::CTRL_START_LSB];
                        // BUSY from this edge when the sequencer will start or switch modes
                        pending  <= pwdata[poise_regs_pkg::CTRL_EN_LSB]
                                    && (pwdata[poise_regs_pkg::CTRL_START_LSB] || !ctrl_en
                                        || (held && new_int != ctrl_int));
                        mode_change <= held && new_int != ctrl_int;
                        if (pwdata[poise_regs_pkg::CTRL_CLR_LSB]) begin
                            wr_err         <= 1'b0;
                            ref_fault_seen <= 1'b0;
                        end
                    end
                    poise_regs_pkg::ADDR_WORD: begin
                        word <= new_word;
                        if (held) begin
                            change  <= 1'b1;
                            pending <= 1'b1;
                        end
                    end
                    poise_regs_pkg::ADDR_RAMP:     rate <= new_rate;
                    poise_regs_pkg::ADDR_OVERRIDE: begin
                        override_band <= pwdata[poise_regs_pkg::OVERRIDE_BAND_LSB
                                                +: poise_regs_pkg::OVERRIDE_BAND_WIDTH];
                        override_icp  <= pwdata[poise_regs_pkg::OVERRIDE_ICP_LSB
                                                +: poise_regs_pkg::OVERRIDE_ICP_WIDTH];
                    end
                    poise_regs_pkg::ADDR_DIVTOP:
                        div_top <= pwdata[poise_regs_pkg::DIVTOP_MHZ_LSB
                                          +: poise_regs_pkg::DIVTOP_MHZ_WIDTH];
                    default: ;
                endcase
            end

            // a new fault wins over a clear in the same cycle
            if (ref_fault && !ref_fault_prev)
                ref_fault_seen <= 1'b1;
        end
    end

    // ---- read -----------------------------------------------------------------------------
    logic [31:0] ctrl_word, word_word, ramp_word, status_word, tune_word, override_word;
    logic [31:0] seg_word, calinfo_word, divtop_word;

    always_comb begin
        ctrl_word = '0;
        ctrl_word[poise_regs_pkg::CTRL_EN_LSB]  = ctrl_en;
        ctrl_word[poise_regs_pkg::CTRL_INT_LSB] = ctrl_int;
        ctrl_word[poise_regs_pkg::CTRL_OVR_LSB] = ctrl_ovr;

        word_word = {8'b0, word};

        ramp_word = '0;
        ramp_word[poise_regs_pkg::RAMP_RATE_LSB +: poise_regs_pkg::RAMP_RATE_WIDTH] = rate;

        status_word = '0;
        status_word[poise_regs_pkg::STATUS_LOCK_LSB]      = lock;
        status_word[poise_regs_pkg::STATUS_BUSY_LSB]      = busy;
        status_word[poise_regs_pkg::STATUS_OE_LSB]        = oe;
        status_word[poise_regs_pkg::STATUS_CAL_ERR_LSB]   = cal_err;
        status_word[poise_regs_pkg::STATUS_REF_FAULT_LSB] = ref_fault_seen;
        status_word[poise_regs_pkg::STATUS_WR_ERR_LSB]    = wr_err;
        status_word[poise_regs_pkg::STATUS_INT_LSB]       = int_mode;
        status_word[poise_regs_pkg::STATUS_DIV_DEAD_LSB]  = div_dead;
        status_word[poise_regs_pkg::STATUS_LOCK_TO_LSB]   = lock_timeout;
        status_word[poise_regs_pkg::STATUS_STATE_LSB +: poise_regs_pkg::STATUS_STATE_WIDTH] = state;

        tune_word = '0;
        tune_word[poise_regs_pkg::TUNE_BAND_LSB +: poise_regs_pkg::TUNE_BAND_WIDTH] = band_out;
        tune_word[poise_regs_pkg::TUNE_ICP_LSB +: poise_regs_pkg::TUNE_ICP_WIDTH]   = icp_out;
        tune_word[poise_regs_pkg::TUNE_FSEL_LSB +: poise_regs_pkg::TUNE_FSEL_WIDTH] = fsel_out;
        tune_word[poise_regs_pkg::TUNE_FORCE_LSB]                   = force_out;
        tune_word[poise_regs_pkg::TUNE_EN_LSB]                      = en_out;

        override_word = '0;
        override_word[poise_regs_pkg::OVERRIDE_BAND_LSB +: poise_regs_pkg::OVERRIDE_BAND_WIDTH]
            = override_band;
        override_word[poise_regs_pkg::OVERRIDE_ICP_LSB +: poise_regs_pkg::OVERRIDE_ICP_WIDTH]
            = override_icp;

        seg_word = {seg_hi, seg_lo};

        calinfo_word = '0;
        calinfo_word[poise_regs_pkg::CALINFO_BAND_LSB +: poise_regs_pkg::CALINFO_BAND_WIDTH]
            = chosen_band;
        calinfo_word[poise_regs_pkg::CALINFO_SEG_LSB]                          = chosen_seg;
        calinfo_word[poise_regs_pkg::CALINFO_BANDS_LSB +: poise_regs_pkg::CALINFO_BANDS_WIDTH]
            = bands;
        calinfo_word[poise_regs_pkg::CALINFO_VALID_LSB]                        = valid;

        divtop_word = '0;
        divtop_word[poise_regs_pkg::DIVTOP_MHZ_LSB +: poise_regs_pkg::DIVTOP_MHZ_WIDTH] = div_top;
    end

    assign cal_index = paddr[6:2];       // 0x80 + 8 b + 4 h

    always_comb begin
        if (!aligned)
            prdata = '0;
        else if (in_table)
            prdata = cal_data;
        else
            case (paddr)
                poise_regs_pkg::ADDR_ID:       prdata = poise_regs_pkg::ID_RESET;
                poise_regs_pkg::ADDR_CTRL:     prdata = ctrl_word;
                poise_regs_pkg::ADDR_WORD:     prdata = word_word;
                poise_regs_pkg::ADDR_RAMP:     prdata = ramp_word;
                poise_regs_pkg::ADDR_STATUS:   prdata = status_word;
                poise_regs_pkg::ADDR_TUNE:     prdata = tune_word;
                poise_regs_pkg::ADDR_OVERRIDE: prdata = override_word;
                poise_regs_pkg::ADDR_SEG:      prdata = seg_word;
                poise_regs_pkg::ADDR_CALINFO:  prdata = calinfo_word;
                poise_regs_pkg::ADDR_DIVTOP:   prdata = divtop_word;
                default:       prdata = '0;
            endcase
    end

endmodule
