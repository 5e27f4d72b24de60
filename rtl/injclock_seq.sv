// ----------------------------------------------------------------------------
// injclock_seq.sv    band search, calibration, tracking and lock
// ----------------------------------------------------------------------------

module injclock_seq (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       lead,
    input  logic       wide,

    input  logic       enable,
    input  logic       inj_enable,
    input  logic       auto_relock,
    input  logic       band_override,
    input  logic       code_override,
    input  logic       ratio_change,
    input  logic [4:0] band_set,
    input  logic [6:0] code_set,

    output logic [4:0] band,
    output logic [6:0] code,
    output logic       cp_en,
    output logic       inj_en,
    output logic [1:0] preset,
    output logic       div_rst,

    output logic       locked,
    output logic       injecting,
    output logic       cal_fail,
    output logic       lock_fail,
    output logic [3:0] state
);

    // ------------------------------------------------------------------------
    // States and constants
    // ------------------------------------------------------------------------

    localparam logic [3:0] S_IDLE      = 4'd0;
    localparam logic [3:0] S_PRESET    = 4'd1;
    localparam logic [3:0] S_SEARCH    = 4'd2;
    localparam logic [3:0] S_FINAL     = 4'd3;
    localparam logic [3:0] S_SETTLE    = 4'd4;
    localparam logic [3:0] S_PUMP      = 4'd5;
    localparam logic [3:0] S_CALIBRATE = 4'd6;
    localparam logic [3:0] S_LOCKED    = 4'd7;
    localparam logic [3:0] S_TRACK     = 4'd8;
    localparam logic [3:0] S_HOLD      = 4'd9;
    localparam logic [3:0] S_SETTLED   = 4'd10;

    localparam logic [1:0] CAL_START   = 2'd0;
    localparam logic [1:0] CAL_SLEW    = 2'd1;
    localparam logic [1:0] CAL_MEASURE = 2'd2;

    localparam logic [1:0] PRESET_NONE = 2'b00;
    localparam logic [1:0] PRESET_VMID = 2'b01;
    localparam logic [1:0] PRESET_VLOW = 2'b10;

    localparam logic [4:0] BAND_START     = 5'd16;
    localparam logic [4:0] BAND_LAST      = 5'd31;
    localparam logic [6:0] CODE_MID       = 7'd64;
    localparam logic [6:0] CODE_LAST      = 7'd127;
    localparam logic [2:0] CAL_FIRST_STEP = 3'd6;      // first move 2^(6-1) = 32
    localparam logic [1:0] CAL_TRIES      = 2'd3;

    localparam logic [11:0] PRESET_CYCLES  = 12'd16;
    localparam logic [11:0] SEARCH_WAIT    = 12'd16;
    localparam logic [11:0] SEARCH_COUNT   = 12'd32;
    localparam logic [11:0] CAL_WAIT       = 12'd8;
    localparam logic [11:0] CAL_COUNT      = 12'd16;
    localparam logic [11:0] LOCK_TIMEOUT   = 12'd2048;
    localparam logic [11:0] PUMP_SETTLE    = 12'd256;
    localparam logic [11:0] TIMEOUT_COUNT  = 12'd32;
    localparam logic [11:0] RETRY_CYCLES   = 12'd2048;
    localparam logic [11:0] TRACK_INTERVAL = 12'd4095;  // timer wraps at 4096
    localparam logic [11:0] TRACK_RESUME   = 12'd3;
    localparam logic [11:0] TRACK_DECIDE   = 12'd4;
    localparam logic [6:0]  LOCK_RUN       = 7'd64;
    localparam logic [4:0]  LOSS_LIMIT     = 5'd16;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic [3:0]  state_q,     state_d;
    logic [4:0]  band_q,      band_d;
    logic [6:0]  code_q,      code_d;
    logic        cp_en_q,     cp_en_d;
    logic        inj_en_q,    inj_en_d;
    logic [1:0]  preset_q,    preset_d;
    logic        div_rst_q,   div_rst_d;

    logic [11:0] timer_q,     timer_d;
    logic [5:0]  count_q,     count_d;
    logic [2:0]  bit_q,       bit_d;
    logic [1:0]  phase_q,     phase_d;
    logic [6:0]  target_q,    target_d;
    logic [2:0]  step_q,      step_d;
    logic [6:0]  low_q,       low_d;
    logic [6:0]  high_q,      high_d;
    logic        low_seen_q,  low_seen_d;
    logic        high_seen_q, high_seen_d;
    logic [1:0]  tries_q,     tries_d;
    logic [1:0]  failures_q,  failures_d;
    logic        retry_q,     retry_d;
    logic [6:0]  run_q,       run_d;
    logic [4:0]  loss_q,      loss_d;
    logic        locked_q,    locked_d;
    logic        cal_fail_q,  cal_fail_d;
    logic        lock_fail_q, lock_fail_d;
    logic        inj_enable_q;

    logic [2:0]  history_q,   history_d;
    logic        rest_q,      rest_d;
    logic        rest_seen_q, rest_seen_d;
    logic        deferred_q,  deferred_d;

    // ------------------------------------------------------------------------
    // Shared terms
    // ------------------------------------------------------------------------

    logic        counting;
    logic [5:0]  count_next;
    logic        search_fast;
    logic        cal_fast;
    logic        timeout_fast;
    logic [6:0]  run_next;
    logic [4:0]  loss_next;
    logic        lock_seen;
    logic        loss_seen;
    logic        inj_enable_rise;
    logic [6:0]  move;
    logic [6:0]  code_up;
    logic [6:0]  code_down;
    logic        retry_due;
    logic        bracket_broken;
    logic        bracket_tight;
    logic        lead_steady;
    logic        pulling_in;
    logic        window_due;
    logic        window_forced;

    always_comb begin
        case (state_q)
            S_SEARCH, S_FINAL: counting = timer_q >= SEARCH_WAIT;
            S_CALIBRATE:       counting = phase_q == CAL_MEASURE && timer_q >= CAL_WAIT;
            S_PUMP:            counting = timer_q >= LOCK_TIMEOUT - TIMEOUT_COUNT;
            default:           counting = 1'b0;
        endcase
    end

    assign count_next   = count_q + {5'd0, counting & lead};
    assign search_fast  = count_next > SEARCH_COUNT[6:1];

    // cal_fast is used only at the last count of a reading, where counting
    // is set, so it is taken from count_q and lead alone. The timer's decode
    // and the count's adder then stay off the path to target_d, which missed
    // setup at the slow corner.
    assign cal_fast     = count_q > CAL_COUNT[6:1] || (count_q == CAL_COUNT[6:1] && lead);
    assign timeout_fast = count_next > TIMEOUT_COUNT[6:1];

    // lock run and loss counter
    assign run_next  = wide ? 7'd0 : (run_q == LOCK_RUN ? run_q : run_q + 7'd1);
    assign loss_next = wide ? (loss_q == LOSS_LIMIT ? loss_q : loss_q + 5'd1)
                            : (loss_q == 5'd0 ? loss_q : loss_q - 5'd1);
    assign lock_seen = run_next == LOCK_RUN;
    assign loss_seen = locked_q && loss_next == LOSS_LIMIT;

    assign inj_enable_rise = inj_enable && !inj_enable_q;

    // calibration bracket: low holds the highest code read early, high the
    // lowest code read late
    assign move      = 7'd1 << (step_q - 3'd1);
    assign code_up   = code_q + move;
    assign code_down = code_q - move;
    assign retry_due = timer_q[10:0] == RETRY_CYCLES[10:0] - 11'd1;
    assign bracket_broken = cal_fast ? (high_seen_q && code_q >= high_q)
                                     : (low_seen_q && code_q <= low_q);
    assign bracket_tight  = cal_fast ? (high_seen_q && {1'b0, high_q} == {1'b0, code_q} + 8'd1)
                                     : (low_seen_q && {1'b0, low_q} + 8'd1 == {1'b0, code_q});

    // Tracking window gate. The logic can't hold the injection table and
    // reads only the sign of the detuning, so a window is held off while the
    // last four comparisons all read against lead at the last window, as they
    // do while the pump removes a step. Tracking alone then leaves the code
    // within two LSB of its balance, where the fitted tables hold
    // c(e* + D) > 1.5 D. A step toward lead's rest sign is not seen.
    assign history_d     = {history_q[1:0], lead};
    assign lead_steady   = lead ? &history_q : ~|history_q;
    assign pulling_in    = rest_seen_q && lead_steady && lead != rest_q;
    assign window_due    = timer_q == TRACK_INTERVAL || deferred_q;
    assign window_forced = deferred_q && timer_q == TRACK_INTERVAL;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_comb begin
        state_d     = state_q;
        band_d      = band_q;
        code_d      = code_q;
        cp_en_d     = cp_en_q;
        inj_en_d    = inj_en_q;
        preset_d    = preset_q;
        div_rst_d   = 1'b0;
        timer_d     = timer_q + 12'd1;
        count_d     = count_next;
        bit_d       = bit_q;
        phase_d     = phase_q;
        target_d    = target_q;
        step_d      = step_q;
        low_d       = low_q;
        high_d      = high_q;
        low_seen_d  = low_seen_q;
        high_seen_d = high_seen_q;
        tries_d     = tries_q;
        failures_d  = failures_q;
        retry_d     = retry_q;
        run_d       = run_next;
        loss_d      = loss_next;
        locked_d    = locked_q;
        cal_fail_d  = cal_fail_q;
        lock_fail_d = lock_fail_q;
        rest_d      = rest_q;
        rest_seen_d = rest_seen_q && (state_q == S_LOCKED || state_q == S_TRACK);
        deferred_d  = 1'b0;

        // lock monitor, with the pump running
        if (state_q == S_SETTLED || state_q == S_LOCKED || state_q == S_TRACK
                || state_q == S_HOLD) begin
            if (loss_seen) begin
                locked_d = 1'b0;
            end else if (!locked_q && lock_seen) begin
                locked_d = 1'b1;
                loss_d   = 5'd0;
            end
        end

        case (state_q)

            S_IDLE: begin
                if (enable) begin
                    state_d = S_PRESET;
                    timer_d = '0;
                end
            end

            // step 1, vctrl preset to vmid
            S_PRESET: begin
                if (timer_q == PRESET_CYCLES - 12'd1) begin
                    timer_d = '0;
                    count_d = '0;
                    if (band_override || retry_q) begin
                        state_d = S_SETTLE;
                    end else begin
                        state_d   = S_SEARCH;
                        band_d    = BAND_START;
                        bit_d     = 3'd4;
                        div_rst_d = 1'b1;
                    end
                end
            end

            // step 2, one binary step of the band at vmid
            S_SEARCH: begin
                if (timer_q == SEARCH_WAIT + SEARCH_COUNT - 12'd1) begin
                    timer_d   = '0;
                    count_d   = '0;
                    div_rst_d = 1'b1;
                    if (!search_fast)
                        band_d[bit_q] = 1'b0;
                    if (bit_q == 3'd0) begin
                        state_d  = S_FINAL;
                        preset_d = PRESET_VLOW;
                    end else begin
                        bit_d             = bit_q - 3'd1;
                        band_d[bit_q - 1] = 1'b1;
                    end
                end
            end

            // step 2, the chosen band once more at vlow
            S_FINAL: begin
                if (timer_q == SEARCH_WAIT + SEARCH_COUNT - 12'd1) begin
                    state_d  = S_SETTLE;
                    preset_d = PRESET_VMID;
                    timer_d  = '0;
                    if (search_fast && band_q != BAND_LAST)
                        band_d = band_q + 5'd1;
                end
            end

            S_SETTLE: begin
                if (timer_q == PRESET_CYCLES - 12'd1) begin
                    state_d   = S_PUMP;
                    preset_d  = PRESET_NONE;
                    cp_en_d   = 1'b1;
                    div_rst_d = 1'b1;
                    timer_d   = '0;
                    count_d   = '0;
                    run_d     = '0;
                end
            end

            // step 3, charge-pump lock with a time-out
            S_PUMP: begin
                if (timer_q < 12'd4)
                    run_d = '0;
                if (timer_q < LOCK_TIMEOUT - TIMEOUT_COUNT)
                    count_d = '0;
                if (lock_seen && timer_q >= 12'd4) begin
                    state_d     = S_SETTLED;
                    locked_d    = 1'b1;
                    lock_fail_d = 1'b0;
                    failures_d  = '0;
                    retry_d     = 1'b0;
                    loss_d      = '0;
                    timer_d     = '0;
                end else if (timer_q == LOCK_TIMEOUT - 12'd1) begin
                    state_d    = S_PRESET;
                    cp_en_d    = 1'b0;
                    preset_d   = PRESET_VMID;
                    timer_d    = '0;
                    retry_d    = 1'b1;
                    tries_d    = '0;
                    locked_d   = 1'b0;
                    failures_d = failures_q == 2'd2 ? failures_q : failures_q + 2'd1;
                    if (failures_q != 2'd0)
                        lock_fail_d = 1'b1;
                    if (timeout_fast && band_q != BAND_LAST)
                        band_d = band_q + 5'd1;
                    else if (!timeout_fast && band_q != 5'd0)
                        band_d = band_q - 5'd1;
                end
            end

            // The loop settles before the pump is held, because C2 and C1
            // share their charge once the pump stops, and a loop still
            // settling would leave the ring detuned during calibration.
            S_SETTLED: begin
                if (loss_seen && auto_relock) begin
                    state_d = S_PUMP;
                    timer_d = '0;
                    run_d   = '0;
                end else if (timer_q == PUMP_SETTLE - 12'd1) begin
                    timer_d = '0;
                    if (!inj_enable) begin
                        state_d = S_HOLD;
                    end else if (code_override) begin
                        state_d  = S_LOCKED;
                        code_d   = code_set;
                        inj_en_d = 1'b1;
                    end else begin
                        state_d = S_CALIBRATE;
                        phase_d = CAL_START;
                        cp_en_d = 1'b0;
                        code_d  = CODE_MID;
                    end
                end
            end

            // step 4, delay calibration with the pump held
            S_CALIBRATE: begin
                case (phase_q)
                    CAL_START: begin
                        inj_en_d    = 1'b1;
                        phase_d     = CAL_MEASURE;
                        step_d      = CAL_FIRST_STEP;
                        low_seen_d  = 1'b0;
                        high_seen_d = 1'b0;
                        timer_d     = '0;
                        count_d     = '0;
                    end

                    CAL_SLEW: begin
                        timer_d = '0;
                        count_d = '0;
                        if (code_q < target_q)
                            code_d = code_q + 7'd1;
                        else if (code_q > target_q)
                            code_d = code_q - 7'd1;
                        if (code_d == target_q)
                            phase_d = CAL_MEASURE;
                    end

                    default: begin
                        if (timer_q == CAL_WAIT + CAL_COUNT - 12'd1) begin
                            timer_d = '0;
                            count_d = '0;
                            if (cal_fast) begin
                                low_d      = code_q;
                                low_seen_d = 1'b1;
                            end else begin
                                high_d      = code_q;
                                high_seen_d = 1'b1;
                            end

                            if (!bracket_broken && step_q == 3'd0 && bracket_tight) begin
                                state_d    = S_LOCKED;
                                cp_en_d    = 1'b1;
                                cal_fail_d = 1'b0;
                                tries_d    = '0;
                            end else if (bracket_broken || step_q == 3'd0) begin
                                cp_en_d  = 1'b1;
                                inj_en_d = 1'b0;
                                if (tries_q == CAL_TRIES - 2'd1) begin
                                    state_d    = S_HOLD;
                                    cal_fail_d = 1'b1;
                                    tries_d    = '0;
                                end else begin
                                    state_d = S_PUMP;
                                    tries_d = tries_q + 2'd1;
                                    run_d   = '0;
                                end
                            end else begin
                                // an early divided clock wants a later pulse
                                phase_d  = CAL_SLEW;
                                step_d   = step_q - 3'd1;
                                target_d = cal_fast ? code_up : code_down;
                            end
                        end
                    end
                endcase

                // The search moves the comparison by up to 63 LSB on purpose,
                // past the wide window, so wide counts for nothing here.
                loss_d = '0;

                if (!inj_enable) begin
                    state_d  = S_HOLD;
                    cp_en_d  = 1'b1;
                    inj_en_d = 1'b0;
                    tries_d  = '0;
                    timer_d  = '0;
                end else if (code_override) begin
                    state_d  = S_LOCKED;
                    cp_en_d  = 1'b1;
                    inj_en_d = 1'b1;
                    tries_d  = '0;
                    timer_d  = '0;
                end
            end

            // step 5, locked with injection, one tracking window every 4096 cycles
            S_LOCKED: begin
                cp_en_d  = 1'b1;
                inj_en_d = 1'b1;
                if (loss_seen && auto_relock) begin
                    state_d  = S_PUMP;
                    inj_en_d = 1'b0;
                    timer_d  = '0;
                    run_d    = '0;
                end else if (!inj_enable) begin
                    state_d  = S_HOLD;
                    inj_en_d = 1'b0;
                    timer_d  = '0;
                end else if (code_override) begin
                    timer_d = '0;
                    if (code_q < code_set)
                        code_d = code_q + 7'd1;
                    else if (code_q > code_set)
                        code_d = code_q - 7'd1;
                end else if (!locked_q) begin
                    timer_d = '0;
                end else if (window_due) begin
                    // The timer runs on while the window is held off, and the
                    // next interval opens it whatever lead reads, so that a rest
                    // sign taken during a pull-in can't stop tracking.
                    if (pulling_in && !window_forced) begin
                        deferred_d = 1'b1;
                    end else begin
                        state_d     = S_TRACK;
                        inj_en_d    = 1'b0;
                        cp_en_d     = 1'b0;
                        timer_d     = '0;
                        rest_d      = lead;
                        rest_seen_d = 1'b1;
                    end
                end
            end

            // The pulse after the window's first edge is skipped, and the
            // comparison after it is the first to carry the extra reference
            // period of free drift. The pump is held until that comparison has
            // passed the synchroniser, and the code moves one edge later.
            S_TRACK: begin
                if (timer_q == 12'd0)
                    inj_en_d = inj_enable;
                if (timer_q == TRACK_RESUME)
                    cp_en_d = 1'b1;

                if (loss_seen && auto_relock) begin
                    state_d  = S_PUMP;
                    cp_en_d  = 1'b1;
                    inj_en_d = 1'b0;
                    timer_d  = '0;
                    run_d    = '0;
                end else if (timer_q == TRACK_DECIDE) begin
                    // the interval runs from window to window
                    cp_en_d = 1'b1;
                    timer_d = TRACK_DECIDE + 12'd1;
                    if (!inj_enable) begin
                        state_d  = S_HOLD;
                        inj_en_d = 1'b0;
                    end else begin
                        // an early divided clock means a fast ring, so the pulse is late
                        code_d = lead ? code_q - 7'd1 : code_q + 7'd1;
                        if (code_d == 7'd0 || code_d == CODE_LAST) begin
                            state_d  = S_CALIBRATE;
                            phase_d  = CAL_START;
                            cp_en_d  = 1'b0;
                            inj_en_d = 1'b0;
                            code_d   = CODE_MID;
                            tries_d  = '0;
                        end else begin
                            state_d = S_LOCKED;
                        end
                    end
                end
            end

            // locked without injection: disallowed, or calibration failed
            S_HOLD: begin
                cp_en_d  = 1'b1;
                inj_en_d = 1'b0;
                if (loss_seen && auto_relock) begin
                    state_d = S_PUMP;
                    timer_d = '0;
                    run_d   = '0;
                end else if (locked_q && inj_enable) begin
                    if (code_override) begin
                        state_d  = S_LOCKED;
                        code_d   = code_set;
                        inj_en_d = 1'b1;
                        timer_d  = '0;
                    end else if (!cal_fail_q || inj_enable_rise || retry_due) begin
                        state_d = S_CALIBRATE;
                        phase_d = CAL_START;
                        cp_en_d = 1'b0;
                        code_d  = CODE_MID;
                        // a timed retry makes a single try
                        tries_d = (cal_fail_q && !inj_enable_rise) ? CAL_TRIES - 2'd1 : 2'd0;
                    end
                end
            end

            default: begin
                state_d = S_IDLE;
            end

        endcase

        // host overrides and restarts
        if (band_override)
            band_d = band_set;

        if (!enable) begin
            state_d     = S_IDLE;
            band_d      = band_override ? band_set : BAND_START;
            code_d      = code_override ? code_set : CODE_MID;
            cp_en_d     = 1'b0;
            inj_en_d    = 1'b0;
            preset_d    = PRESET_VMID;
            div_rst_d   = 1'b0;
            timer_d     = '0;
            retry_d     = 1'b0;
            failures_d  = '0;
            tries_d     = '0;
            locked_d    = 1'b0;
            cal_fail_d  = 1'b0;
            lock_fail_d = 1'b0;
        end else if (ratio_change) begin
            state_d     = S_PRESET;
            cp_en_d     = 1'b0;
            inj_en_d    = 1'b0;
            preset_d    = PRESET_VMID;
            div_rst_d   = 1'b0;
            timer_d     = '0;
            retry_d     = 1'b0;
            failures_d  = '0;
            tries_d     = '0;
            locked_d    = 1'b0;
            lock_fail_d = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // State registers, asynchronous active-low reset
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q      <= S_IDLE;
            band_q       <= BAND_START;
            code_q       <= CODE_MID;
            cp_en_q      <= 1'b0;
            inj_en_q     <= 1'b0;
            preset_q     <= PRESET_VMID;
            div_rst_q    <= 1'b0;
            timer_q      <= '0;
            count_q      <= '0;
            bit_q        <= '0;
            phase_q      <= CAL_START;
            target_q     <= CODE_MID;
            step_q       <= '0;
            low_q        <= '0;
            high_q       <= '0;
            low_seen_q   <= 1'b0;
            high_seen_q  <= 1'b0;
            tries_q      <= '0;
            failures_q   <= '0;
            retry_q      <= 1'b0;
            run_q        <= '0;
            loss_q       <= '0;
            locked_q     <= 1'b0;
            cal_fail_q   <= 1'b0;
            lock_fail_q  <= 1'b0;
            inj_enable_q <= 1'b0;
            history_q    <= '0;
            rest_q       <= 1'b0;
            rest_seen_q  <= 1'b0;
            deferred_q   <= 1'b0;
        end else begin
            state_q      <= state_d;
            band_q       <= band_d;
            code_q       <= code_d;
            cp_en_q      <= cp_en_d;
            inj_en_q     <= inj_en_d;
            preset_q     <= preset_d;
            div_rst_q    <= div_rst_d;
            timer_q      <= timer_d;
            count_q      <= count_d;
            bit_q        <= bit_d;
            phase_q      <= phase_d;
            target_q     <= target_d;
            step_q       <= step_d;
            low_q        <= low_d;
            high_q       <= high_d;
            low_seen_q   <= low_seen_d;
            high_seen_q  <= high_seen_d;
            tries_q      <= tries_d;
            failures_q   <= failures_d;
            retry_q      <= retry_d;
            run_q        <= run_d;
            loss_q       <= loss_d;
            locked_q     <= locked_d;
            cal_fail_q   <= cal_fail_d;
            lock_fail_q  <= lock_fail_d;
            inj_enable_q <= inj_enable;
            history_q    <= history_d;
            rest_q       <= rest_d;
            rest_seen_q  <= rest_seen_d;
            deferred_q   <= deferred_d;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign band      = band_q;
    assign code      = code_q;
    assign cp_en     = cp_en_q;
    assign inj_en    = inj_en_q;
    assign preset    = preset_q;
    assign div_rst   = div_rst_q;
    assign locked    = locked_q;
    assign injecting = state_q == S_LOCKED || state_q == S_TRACK;
    assign cal_fail  = cal_fail_q;
    assign lock_fail = lock_fail_q;
    assign state     = state_q;

endmodule
