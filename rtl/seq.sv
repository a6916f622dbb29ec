// seq: start-up, change and relock sequencer on CLK_REF.
//
// Start-up enables the analog, waits for the bias, releases the CLK_DIV domain and waits for
// CLK_DIV, calibrates every band, then acquires: choose the band, recount its segment, trim
// ICP, load the word, force VM, close the loop and raise OE on LOCK. A change that stays inside
// the band with its guard is ramped with OE high in legs of at most 3 % of N, with ICP re-trimmed
// at each leg; any other change, a loss of lock, VHI/VLO or a reference fault goes back through
// acquisition with OE low. Every wait has a time-out that ends in ERROR, never a hang.

module seq (
    input  logic        clk,
    input  logic        rst_n,

    // registers
    input  logic        ctrl_en,
    input  logic        ctrl_int,
    input  logic        start,
    input  logic        change,
    input  logic        mode_change,
    input  logic [23:0] word,
    input  logic [15:0] rate,

    // loop state
    input  logic [3:0]  div_inc,
    input  logic        lock,
    input  logic        slip,            // the monitor's slip of a lasting error, synchronised
    input  logic        fault,           // reference fault, synchronised
    input  logic        vhi,             // asynchronous
    input  logic        vlo,

    // cal
    output logic        cal_start,
    output logic        recount_start,
    output logic [3:0]  recount_band,
    output logic        recount_seg,
    output logic        choose_start,
    input  logic        cal_done,
    input  logic        cal_dead,
    input  logic        cal_measuring,
    input  logic [3:0]  cal_band,
    input  logic [1:0]  cal_fsel,
    input  logic        found,
    input  logic [3:0]  chosen_band,
    input  logic        chosen_seg,
    input  logic [4:0]  bands,
    output logic [3:0]  query_band,
    output logic [23:8] query_word,
    output logic [23:10] query_from,
    input  logic        query_inband,
    input  logic        query_seg,

    // trim (word from query_word, dc from cal's query)
    output logic        trim_start,
    input  logic        trim_busy,
    input  logic        trim_done,
    input  logic [5:0]  trim_icp,

    // ramp handshake
    output logic        req_toggle,
    output logic [23:0] req_word,
    output logic [15:0] req_rate,
    output logic        req_frac,
    output logic        req_jump,
    input  logic        ack_toggle,      // CLK_DIV domain

    // analog and lock detector
    output logic        en,
    output logic [3:0]  band,
    output logic [5:0]  icp,
    output logic        force_vcp,
    output logic [1:0]  fsel,
    output logic        oe,
    output logic        rst_div,         // high: CLK_DIV domain held in reset
    output logic        acquire,

    // status
    output logic [4:0]  state_code,
    output logic        busy,
    output logic        held,
    output logic        cal_err,
    output logic        div_dead,
    output logic        lock_timeout,
    output logic        int_mode
);

    localparam logic [19:0] BIAS_WAIT     = 20'd256;
    localparam logic [19:0] ALIVE_WAIT    = 20'd1024;
    localparam logic [15:0] ALIVE_MIN     = 16'd16;
    localparam logic [19:0] VM_SETTLE     = 20'd512;       // > 8 R1 C1 = 3.5 us
    localparam logic [19:0] LOCK_WAIT     = 20'd65536;
    localparam logic [19:0] CHANGE_SETTLE = 20'd500;       // 5 us
    localparam logic [19:0] LOAD_WAIT     = 20'd4096;
    localparam logic [19:0] FAULT_WAIT    = 20'd4096;
    localparam logic [19:0] LONG_WAIT     = 20'hFFFFF;     // a leg at RATE = 1 takes 3.1 ms
    localparam logic [23:0] CAL_WORD      = 24'hF00000;    // modulus 15, integer
    localparam logic [1:0]  FSEL_VM       = 2'd1;
    localparam logic [4:0]  STEP_GAP      = 5'd31;         // one code a step, 32 cycles apart

    typedef enum logic [4:0] {
        OFF = 5'd0, BIAS = 5'd1, ALIVE = 5'd2, CAL = 5'd3, CHOOSE = 5'd4, RECOUNT = 5'd5,
        TRIM = 5'd6, LOAD = 5'd7, VM = 5'd8, CLOSE = 5'd9, HOLD = 5'd10, RAMP = 5'd11,
        RETRIM = 5'd12, SETTLE = 5'd13, FAULT = 5'd14, ERROR = 5'd15, DRAIN = 5'd16
    } state_t;

    // where LOAD goes on its acknowledge
    typedef enum logic [1:0] {TO_RECOUNT, TO_VM} after_t;

    state_t      state;
    after_t      after_load;
    logic [19:0] timer;
    logic [15:0] total;
    logic        choose_band;        // relock: choose the band (else keep band_reg)
    logic        exiting;            // RAMP: the acknowledge is the integer-mode exit
    logic        seg;
    logic [3:0]  band_reg;
    logic [1:0]  fsel_reg;
    logic        force_reg;
    logic [23:0] current;            // the word ramp holds, as last acknowledged
    logic [23:0] leg;                // the word of the outstanding ramp leg
    logic [23:8] trim_word;          // the word the trim works for
    logic        change_held;        // a change or mode write waits a cycle for cal's answer
    logic        mode_held;

    // ---- synchronisers --------------------------------------------------------------------
    logic ack_meta, ack_sync, vhi_meta, vhi_sync, vlo_meta, vlo_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
            vhi_meta <= 1'b0;
            vhi_sync <= 1'b0;
            vlo_meta <= 1'b0;
            vlo_sync <= 1'b0;
        end else begin
            ack_meta <= ack_toggle;
            ack_sync <= ack_meta;
            vhi_meta <= vhi;
            vhi_sync <= vhi_meta;
            vlo_meta <= vlo;
            vlo_sync <= vlo_meta;
        end
    end

    logic outstanding;
    assign outstanding = (req_toggle != ack_sync);

    // ---- next ramp leg: at most (W 61) >> 11 = 2.98 % of the word from here --------------
    function automatic logic [23:0] next_leg(input logic [23:0] from, input logic [23:0] to);
        logic [29:0] product;
        logic [23:0] step;
        product = 30'(from) * 30'd61;
        step = 24'(product >> 11);
        if (to >= from)
            next_leg = (to - from <= step) ? to : from + step;
        else
            next_leg = (from - to <= step) ? to : from - step;
    endfunction

    logic [23:0] leg_first, leg_after;
    assign leg_first = next_leg(current, word);
    assign leg_after = next_leg(leg, word);

    // ---- queries: the final word, or the word being trimmed ------------------------------
    assign query_band = band_reg;
    assign query_word = (state == HOLD || state == DRAIN) ? word[23:8] : trim_word;
    assign query_from = current[23:10];

    // ---- watches while the channel runs ----------------------------------------------------
    logic adjacent_ok;
    logic [3:0] adjacent;

    always_comb begin
        adjacent    = band_reg;
        adjacent_ok = 1'b0;
        if (vhi_sync) begin
            adjacent    = band_reg + 4'd1;
            adjacent_ok = (5'(band_reg) + 5'd1 < bands);
        end else if (vlo_sync) begin
            adjacent    = band_reg - 4'd1;
            adjacent_ok = (band_reg != '0);
        end
    end

    logic integer_word;
    assign integer_word = ctrl_int && (word[19:0] == '0);

    // ---- pump code along a change: one code a step toward the last trim -------------------
    // A ramp's re-trim can ask for more than one code (a leg across VM changes the count
    // difference), so with OE high ICP walks to it one code at a time (5 % at code 20).
    logic [5:0] icp_goal, goal_now;
    logic [4:0] step_wait;
    logic       stepping, step_now;

    assign stepping = state == RAMP || state == RETRIM || state == SETTLE;
    assign goal_now = trim_done ? trim_icp : icp_goal;
    assign step_now = stepping && icp != goal_now && step_wait == '0;

    // ---- sequencer ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            after_load    <= TO_RECOUNT;
            timer         <= '0;
            total         <= '0;
            choose_band   <= 1'b1;
            exiting       <= 1'b0;
            seg           <= 1'b0;
            band_reg      <= '0;
            fsel_reg      <= FSEL_VM;
            force_reg     <= 1'b0;
            current       <= CAL_WORD;
            leg           <= CAL_WORD;
            trim_word     <= CAL_WORD[23:8];
            change_held   <= 1'b0;
            mode_held     <= 1'b0;
            icp           <= '0;
            icp_goal      <= '0;
            step_wait     <= '0;
            en            <= 1'b0;
            oe            <= 1'b0;
            rst_div       <= 1'b1;
            acquire       <= 1'b0;
            cal_start     <= 1'b0;
            recount_start <= 1'b0;
            recount_band  <= '0;
            recount_seg   <= 1'b0;
            choose_start  <= 1'b0;
            trim_start    <= 1'b0;
            req_toggle    <= 1'b0;
            req_word      <= CAL_WORD;
            req_rate      <= '0;
            req_frac      <= 1'b0;
            req_jump      <= 1'b1;
            cal_err       <= 1'b0;
            div_dead      <= 1'b0;
            lock_timeout  <= 1'b0;
            int_mode      <= 1'b1;
        end else begin
            cal_start     <= 1'b0;
            recount_start <= 1'b0;
            choose_start  <= 1'b0;
            trim_start    <= 1'b0;
            timer         <= timer + 20'd1;

            if (step_wait != '0)
                step_wait <= step_wait - 5'd1;

            if (trim_done) begin
                icp_goal <= trim_icp;
                if (!stepping)
                    icp <= trim_icp;
            end

            if (step_now) begin
                icp       <= goal_now > icp ? icp + 6'd1 : icp - 6'd1;
                step_wait <= STEP_GAP;
            end

            if (state != HOLD) begin
                change_held <= 1'b0;
                mode_held   <= 1'b0;
            end

            if (!ctrl_en) begin
                // off: everything low, CLK_DIV domain in reset
                state      <= OFF;
                en         <= 1'b0;
                oe         <= 1'b0;
                force_reg  <= 1'b0;
                acquire    <= 1'b0;
                rst_div    <= 1'b1;
                req_toggle <= 1'b0;
                current    <= CAL_WORD;
                int_mode   <= 1'b1;
                band_reg   <= '0;
                icp        <= '0;
                icp_goal   <= '0;
            end else if (start || state == OFF) begin
                // start-up from the beginning
                state        <= BIAS;
                timer        <= '0;
                en           <= 1'b1;
                oe           <= 1'b0;
                force_reg    <= 1'b1;
                fsel_reg     <= FSEL_VM;
                acquire      <= 1'b0;
                rst_div      <= 1'b1;
                req_toggle   <= 1'b0;
                current      <= CAL_WORD;
                int_mode     <= 1'b1;
                cal_err      <= 1'b0;
                div_dead     <= 1'b0;
                lock_timeout <= 1'b0;
            end else if (fault && (state == CLOSE || state == HOLD || state == RAMP
                                   || state == RETRIM || state == SETTLE)) begin
                // reference fault: OE is already low through the monitor
                state     <= FAULT;
                timer     <= '0;
                oe        <= 1'b0;
                force_reg <= 1'b1;
                fsel_reg  <= FSEL_VM;
                acquire   <= 1'b0;
            end else if ((!lock || slip) && (state == HOLD || state == RAMP || state == RETRIM
                                             || state == SETTLE)) begin
                // loss of lock: relock in the best band
                state       <= DRAIN;
                timer       <= '0;
                oe          <= 1'b0;
                force_reg   <= 1'b1;
                fsel_reg    <= FSEL_VM;
                acquire     <= 1'b0;
                choose_band <= 1'b1;
            end else if ((vhi_sync || vlo_sync) && (state == HOLD || state == RAMP
                                                    || state == RETRIM || state == SETTLE)) begin
                // out of the window: the adjacent band
                state       <= DRAIN;
                timer       <= '0;
                oe          <= 1'b0;
                force_reg   <= 1'b1;
                fsel_reg    <= FSEL_VM;
                acquire     <= 1'b0;
                choose_band <= !adjacent_ok;
                if (adjacent_ok)
                    band_reg <= adjacent;
            end else begin
                case (state)
                    BIAS: begin
                        if (timer == BIAS_WAIT - 20'd1) begin
                            state   <= ALIVE;
                            timer   <= '0;
                            total   <= '0;
                            rst_div <= 1'b0;
                        end
                    end

                    ALIVE: begin
                        total <= total + 16'(div_inc);
                        if (total >= ALIVE_MIN) begin
                            state     <= CAL;
                            cal_start <= 1'b1;
                        end else if (timer == ALIVE_WAIT - 20'd1) begin
                            state    <= ERROR;
                            cal_err  <= 1'b1;
                            div_dead <= 1'b1;
                        end
                    end

                    CAL: begin
                        if (cal_done) begin
                            if (cal_dead) begin
                                state    <= ERROR;
                                cal_err  <= 1'b1;
                                div_dead <= 1'b1;
                            end else begin
                                state        <= CHOOSE;
                                choose_start <= 1'b1;
                            end
                        end
                    end

                    DRAIN: begin
                        // no new request before the outstanding one is answered; the band's
                        // query needs two cycles after a band change
                        if (!outstanding && timer >= 20'd2) begin
                            if (choose_band) begin
                                state        <= CHOOSE;
                                choose_start <= 1'b1;
                            end else begin
                                state      <= LOAD;
                                timer      <= '0;
                                after_load <= TO_RECOUNT;
                                seg        <= query_seg;
                                req_word   <= CAL_WORD;
                                req_frac   <= 1'b0;
                                req_jump   <= 1'b1;
                                req_toggle <= ~req_toggle;
                            end
                        end else if (timer == LONG_WAIT) begin
                            state    <= ERROR;
                            div_dead <= 1'b1;
                        end
                    end

                    CHOOSE: begin
                        if (cal_done) begin
                            if (!found) begin
                                state   <= ERROR;
                                cal_err <= 1'b1;
                            end else begin
                                // modulus 15 for the recount
                                band_reg   <= chosen_band;
                                seg        <= chosen_seg;
                                state      <= LOAD;
                                timer      <= '0;
                                after_load <= TO_RECOUNT;
                                req_word   <= CAL_WORD;
                                req_frac   <= 1'b0;
                                req_jump   <= 1'b1;
                                req_toggle <= ~req_toggle;
                            end
                        end
                    end

                    LOAD: begin
                        if (!outstanding) begin
                            current  <= req_word;
                            int_mode <= !req_frac;
                            if (after_load == TO_RECOUNT) begin
                                state         <= RECOUNT;
                                recount_start <= 1'b1;
                                recount_band  <= band_reg;
                                recount_seg   <= seg;
                            end else begin
                                state     <= VM;
                                timer     <= '0;
                                force_reg <= 1'b1;
                                fsel_reg  <= FSEL_VM;
                            end
                        end else if (timer == LOAD_WAIT) begin
                            state    <= ERROR;
                            div_dead <= 1'b1;
                        end
                    end

                    RECOUNT: begin
                        if (cal_done) begin
                            if (cal_dead) begin
                                state    <= ERROR;
                                cal_err  <= 1'b1;
                                div_dead <= 1'b1;
                            end else begin
                                state      <= TRIM;
                                trim_start <= 1'b1;
                                trim_word  <= word[23:8];
                            end
                        end
                    end

                    TRIM: begin
                        if (trim_done) begin
                            // the word itself, integer only on request
                            state      <= LOAD;
                            timer      <= '0;
                            after_load <= TO_VM;
                            req_word   <= word;
                            req_rate   <= rate;
                            req_frac   <= !integer_word;
                            req_jump   <= 1'b1;
                            req_toggle <= ~req_toggle;
                        end
                    end

                    VM: begin
                        if (timer == VM_SETTLE - 20'd1) begin
                            state     <= CLOSE;
                            timer     <= '0;
                            force_reg <= 1'b0;
                            acquire   <= 1'b1;
                        end
                    end

                    CLOSE: begin
                        if (lock) begin
                            state <= HOLD;
                            oe    <= 1'b1;
                        end else if (timer == LOCK_WAIT - 20'd1) begin
                            state        <= ERROR;
                            cal_err      <= 1'b1;
                            lock_timeout <= 1'b1;
                        end
                    end

                    HOLD: begin
                        if (change)
                            change_held <= 1'b1;
                        if (mode_change)
                            mode_held <= 1'b1;
                        if (change_held) begin
                            change_held <= 1'b0;
                            mode_held   <= 1'b0;
                            if (query_inband) begin
                                state    <= RAMP;
                                timer    <= '0;
                                req_rate <= rate;
                                req_frac <= 1'b1;
                                if (int_mode) begin
                                    // leave integer mode at the same Nint, F = 1
                                    exiting  <= 1'b1;
                                    leg      <= {current[23:20], 20'b0};
                                    req_word <= {current[23:20], 20'b0};
                                    req_jump <= 1'b1;
                                end else begin
                                    exiting  <= 1'b0;
                                    leg      <= leg_first;
                                    req_word <= leg_first;
                                    req_jump <= 1'b0;
                                end
                                req_toggle <= ~req_toggle;
                            end else begin
                                state       <= DRAIN;
                                timer       <= '0;
                                oe          <= 1'b0;
                                force_reg   <= 1'b1;
                                fsel_reg    <= FSEL_VM;
                                acquire     <= 1'b0;
                                choose_band <= 1'b1;
                            end
                        end else if (mode_held && integer_word && !int_mode) begin
                            // into integer mode: only by a relock with OE low
                            state       <= DRAIN;
                            timer       <= '0;
                            oe          <= 1'b0;
                            force_reg   <= 1'b1;
                            fsel_reg    <= FSEL_VM;
                            acquire     <= 1'b0;
                            choose_band <= 1'b1;
                        end else if (mode_held && !ctrl_int && int_mode) begin
                            // out of integer mode with OE high, then a ramp to the same word
                            state      <= RAMP;
                            timer      <= '0;
                            req_rate   <= rate;
                            req_frac   <= 1'b1;
                            exiting    <= 1'b1;
                            leg        <= {current[23:20], 20'b0};
                            req_word   <= {current[23:20], 20'b0};
                            req_jump   <= 1'b1;
                            req_toggle <= ~req_toggle;
                        end else if (mode_held) begin
                            // nothing to switch now: the request waits for the next relock
                            mode_held <= 1'b0;
                        end
                    end

                    RAMP: begin
                        if (!outstanding && !trim_busy && !trim_start) begin
                            current <= leg;
                            timer   <= '0;
                            if (exiting) begin
                                // cleared modulator running at Nint + 2^-20: now the legs
                                exiting    <= 1'b0;
                                int_mode   <= 1'b0;
                                leg        <= leg_after;
                                req_word   <= leg_after;
                                req_jump   <= 1'b0;
                                req_toggle <= ~req_toggle;
                            end else begin
                                // ICP for the leg just reached
                                trim_start <= 1'b1;
                                trim_word  <= leg[23:8];
                                if (leg == word) begin
                                    state <= RETRIM;
                                end else begin
                                    leg        <= leg_after;
                                    req_word   <= leg_after;
                                    req_toggle <= ~req_toggle;
                                end
                            end
                        end else if (timer == LONG_WAIT) begin
                            state    <= ERROR;
                            div_dead <= 1'b1;
                        end
                    end

                    RETRIM: begin
                        if (trim_done) begin
                            state <= SETTLE;
                            timer <= '0;
                        end
                    end

                    SETTLE: begin
                        if (timer >= CHANGE_SETTLE - 20'd1 && icp == icp_goal)
                            state <= HOLD;
                    end

                    FAULT: begin
                        // the monitor clears once LOCK is low in the CLK_DIV domain
                        if (!fault) begin
                            state       <= DRAIN;
                            timer       <= '0;
                            choose_band <= 1'b1;
                        end else if (timer == FAULT_WAIT) begin
                            state    <= ERROR;
                            div_dead <= 1'b1;
                        end
                    end

                    ERROR: begin
                        oe        <= 1'b0;
                        force_reg <= 1'b1;
                        fsel_reg  <= FSEL_VM;
                        acquire   <= 1'b0;
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // ---- outputs: cal drives the forcing while it measures --------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band      <= '0;
            fsel      <= FSEL_VM;
            force_vcp <= 1'b0;
        end else begin
            band      <= cal_measuring ? cal_band : band_reg;
            fsel      <= cal_measuring ? cal_fsel : fsel_reg;
            force_vcp <= cal_measuring || force_reg;
        end
    end

    assign state_code = state;
    assign busy = !(state == OFF || state == HOLD || state == ERROR) || change_held || mode_held;
    assign held = (state == HOLD) && !change_held && !mode_held;

endmodule
