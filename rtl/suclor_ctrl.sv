// The Suclor supervisor runs from the oscillator, so it keeps working when the reference fails.
// At start-up it holds the pump off with Vctrl preset, picks the oscillator band by a binary
// search that counts clk_fb against ref4, then closes the loop and raises lock after 64
// in-window clk_log cycles. In LOCKED the pump is clipped, so a missing reference edge barely moves
// Vctrl, and the gate closes as soon as the edge is seen to be missing. A lost reference puts the
// loop in holdover with the band kept, and a calibration that cannot succeed (an end band short of
// the target, or two acquisitions in a row that time out) ends in cal_fail, which only rst_n clears.

// d_cosim advances Icarus in whole time units, so the unit must stay at 1 ps
`timescale 1ps / 1ps

module suclor_ctrl (
    input  logic       clk_fb,
    input  logic       clk_log,
    input  logic       ref4,
    input  logic       late,
    input  logic       early,
    input  logic       rst_n,
    input  logic       oe,
    input  logic       mode,
    input  logic       bank_ovr_en,
    input  logic [3:0] bank_ovr,
    output logic [3:0] bank,
    output logic       pump_en,
    output logic       pump_clip,
    output logic       preset,
    output logic       gate,
    output logic       mode_sel,
    output logic       lock,
    output logic       ref_lost,
    output logic       cal_fail,
    output logic [2:0] state
);

    // Sequencer states, as read from STATUS
    //
    //   state  name     pump_en  pump_clip  preset  bank
    //   0      RESET    0        0          1       SEARCH_START
    //   1      SEARCH   0        0          1       trial code
    //   2      ACQUIRE  1        0          0       kept band
    //                            1                  after a ref4 gap in LOCKED
    //   3      LOCKED   1        1          0       kept band
    //   4      HOLD     0        0          0       kept band
    //                                       1       SEARCH_START, after a loss in RESET or SEARCH
    //   5      FAIL     0        0          1       kept band
    //
    // With bank_ovr_en set, bank follows bank_ovr in every state.
    typedef enum logic [2:0] {
        RESET   = 3'd0,
        SEARCH  = 3'd1,
        ACQUIRE = 3'd2,
        LOCKED  = 3'd3,
        HOLD    = 3'd4,
        FAIL    = 3'd5
    } state_t;

    localparam logic [3:0] SEARCH_START = 4'b1000;
    localparam logic [3:0] LAST_BAND = 4'b1111;
    localparam logic [6:0] LOCK_CYCLES = 7'd64;
    localparam logic [2:0] RETURN_CYCLES = 3'd4;
    localparam logic [7:0] SETTLE_LAST = 8'd15;
    localparam logic [7:0] ACQUIRE_LAST = 8'd255;
    localparam logic [7:0] PROVEN_LAST = 8'd255;
    localparam logic [2:0] LSB_STEP = 3'd3;
    localparam logic [2:0] NEIGHBOUR_STEP = 3'd4;

    // Four clk_fb cycles per ref4 period at lock
    localparam logic [9:0] SHORT_TARGET = 10'd256;
    localparam logic [9:0] LONG_TARGET = 10'd512;
    localparam logic [9:0] END_SHORT = 10'd2;

    // Reset release, one synchroniser per clock domain
    logic [1:0] fb_reset_sync;
    logic [1:0] log_reset_sync;
    logic       fb_rst_n;
    logic       log_rst_n;

    always_ff @(negedge clk_fb or negedge rst_n)
        if (!rst_n) fb_reset_sync <= '0;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    always_ff @(posedge clk_log or negedge rst_n)
        if (!rst_n) log_reset_sync <= '0;
        else        log_reset_sync <= {log_reset_sync[0], 1'b1};

    assign fb_rst_n  = fb_reset_sync[1];
    assign log_rst_n = log_reset_sync[1];

    // ref4 and lockdet synchronisers on the falling edge of clk_fb
    //
    // At lock the falling edge of clk_fb lies mid-way between reference edges, which
    // leaves about 1.5 ns of margin on either side of every ref4 and lockdet transition.
    logic [2:0] ref4_sync;
    logic [1:0] late_sync;
    logic [1:0] early_sync;
    logic       ref4_edge;
    logic       window_flag;

    always_ff @(negedge clk_fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            ref4_sync  <= '0;
            late_sync  <= '0;
            early_sync <= '0;
        end else begin
            ref4_sync  <= {ref4_sync[1:0], ref4};
            late_sync  <= {late_sync[0], late};
            early_sync <= {early_sync[0], early};
        end

    // rising edges only, so ref4's duty never matters
    assign ref4_edge   = ref4_sync[1] & ~ref4_sync[2];
    assign window_flag = late_sync[1] | early_sync[1];

    // Per-cycle history and loss counter, clk_fb domain
    //
    // Each history holds the last four clk_fb cycles. clk_log is clk_fb divided by 4 and
    // rises a divider delay after a clk_fb rising edge, so exactly four falling edges lie
    // between two clk_log edges and each is read in exactly one clk_log cycle. Every
    // clk_fb register here and in the counter below changes only on falling edges, about
    // 2 ns from any clk_log edge, so the crossings both ways are timed half-cycle paths
    // between related clocks and take no synchroniser. Timing must therefore know clk_log
    // as a clock generated from clk_fb.
    //
    // The window decision that the clk_log sequencer reads is registered here with the
    // histories, from their next values, so that it holds exactly what the histories hold.
    // Worked out after the falling edge it left about 2.1 ns of logic in the 2 ns to clk_log.
    logic [3:0] edge_history;
    logic [3:0] flag_history;
    logic [3:0] gap_history;
    logic [3:0] edge_next;
    logic [3:0] flag_next;
    logic [3:0] gap_next;
    logic [3:0] edge_gap;
    logic       ref4_late;
    logic       ref_missing;
    logic       saw_edge;
    logic       one_edge;
    logic       in_window;
    logic       window_next;
    logic       ref4_gap;
    logic       gap_out;

    // a fourth clk_fb cycle in a row without a rising ref4 edge, so the interval is past four
    assign ref4_late = !ref4_edge && edge_gap >= 4'd3;

    assign edge_next = {edge_history[2:0], ref4_edge};
    assign flag_next = {flag_history[2:0], window_flag};
    assign gap_next  = {gap_history[2:0], ref4_late};

    assign window_next = (|edge_next) && ((edge_next & (edge_next - 4'd1)) == 4'd0) && !(|flag_next);

    always_ff @(negedge clk_fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            edge_history <= '0;
            flag_history <= '0;
            gap_history  <= '0;
            edge_gap     <= '0;
            saw_edge     <= 1'b0;
            one_edge     <= 1'b0;
            in_window    <= 1'b0;
            ref4_gap     <= 1'b0;
            gap_out      <= 1'b0;
        end else begin
            edge_history <= edge_next;
            flag_history <= flag_next;
            gap_history  <= gap_next;
            // set when the last four cycles saw a ref4 edge, exactly one, and no window flag
            saw_edge     <= |edge_next;
            one_edge     <= (|edge_next) && ((edge_next & (edge_next - 4'd1)) == 4'd0);
            in_window    <= window_next;
            // gap_out is the gap in an out-of-window cycle, formed here to keep in_window's
            // half-cycle path into the sequencer as short as it was
            ref4_gap     <= |gap_next;
            gap_out      <= (|gap_next) && !window_next;
            if (ref4_edge)
                edge_gap <= '0;
            else if (!edge_gap[3])
                edge_gap <= edge_gap + 4'd1;
        end

    // edge_gap stops at 8, so its MSB is set after 8 clk_fb cycles with no rising ref4 edge
    assign ref_missing = edge_gap[3];

    // Frequency counter, clk_fb domain
    //
    // The window opens on one ref4_edge and closes on the 64th or 128th after it. Both ends
    // come through the same synchroniser, so the count of clk_fb cycles is good to one.
    // The count saturates, so a slow reference reads as a fast oscillator.
    logic       count_request;
    logic       count_long;
    logic       count_open;
    logic       count_done;
    logic [6:0] count_periods;
    logic [9:0] fb_count;

    always_ff @(negedge clk_fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            count_open    <= 1'b0;
            count_done    <= 1'b0;
            count_periods <= '0;
            fb_count      <= '0;
        end else if (!count_request) begin
            count_open    <= 1'b0;
            count_done    <= 1'b0;
            count_periods <= '0;
            fb_count      <= '0;
        end else if (!count_open) begin
            count_open <= ref4_edge;
        end else if (!count_done) begin
            if (fb_count != '1)
                fb_count <= fb_count + 10'd1;
            if (ref4_edge) begin
                count_periods <= count_periods + 7'd1;
                if (count_periods == {count_long, 6'h3f})
                    count_done <= 1'b1;
            end
        end

    // Window result into the clk_log domain
    //
    // The count is captured on one clk_log edge and judged on the next, so that only the
    // capture sits on the 2 ns path from clk_fb's falling edge. Judging fb_count directly
    // would put two 10-bit compares on that path. It costs one clk_log cycle a window.
    logic       count_ready;
    logic [9:0] measured;

    always_ff @(posedge clk_log or negedge log_rst_n)
        if (!log_rst_n) begin
            count_ready <= 1'b0;
            measured    <= '0;
        end else begin
            count_ready <= count_done;
            if (count_done)
                measured <= fb_count;
        end

    // Register inputs, clk_log domain
    //
    // bank_ovr is synchronised bit by bit. That is safe because it is written before
    // bank_ovr_en is set, or under reset, and then left alone.
    logic [1:0] oe_sync;
    logic [1:0] mode_sync;
    logic [1:0] override_sync;
    logic [3:0] bank_ovr_meta;
    logic [3:0] bank_ovr_sync;

    always_ff @(posedge clk_log or negedge log_rst_n)
        if (!log_rst_n) begin
            oe_sync       <= '0;
            mode_sync     <= '0;
            override_sync <= '0;
            bank_ovr_meta <= '0;
            bank_ovr_sync <= '0;
        end else begin
            oe_sync       <= {oe_sync[0], oe};
            mode_sync     <= {mode_sync[0], mode};
            override_sync <= {override_sync[0], bank_ovr_en};
            bank_ovr_meta <= bank_ovr;
            bank_ovr_sync <= bank_ovr_meta;
        end

    logic output_enable;
    logic override;

    assign output_enable = oe_sync[1];
    assign override      = override_sync[1];
    assign mode_sel      = mode_sync[1];

    // saw_edge, one_edge, in_window, ref4_gap and gap_out, registered with the histories above,
    // judge the clk_log cycle that just ended.

    // Reference return, for RESET and HOLD
    logic [2:0] return_count;
    logic [2:0] return_next;
    logic       ref_back;

    always_comb begin
        if (!saw_edge)
            return_next = '0;
        else if (return_count == RETURN_CYCLES)
            return_next = return_count;
        else
            return_next = return_count + 3'd1;
    end

    assign ref_back = return_next == RETURN_CYCLES;

    // Search decisions
    //
    // A higher code switches in more bank capacitance and lowers the frequency, so a band
    // that counts at or above the target keeps its bit. The LSB trial and its neighbour
    // toward the target are compared in 128-period windows, and the closer one is kept (the
    // LSB trial on a tie).
    logic [2:0] step;
    logic [3:0] code;
    logic [3:0] trial_bit;
    logic [9:0] target;
    logic       fast;
    logic [9:0] error;
    logic [3:0] first_band;
    logic [9:0] first_count;
    logic [9:0] first_error;
    logic [3:0] kept_band;
    logic [9:0] kept_count;
    logic       end_short;

    assign trial_bit   = SEARCH_START >> step;
    assign target      = step < LSB_STEP ? SHORT_TARGET : LONG_TARGET;
    assign fast        = measured >= target;
    assign error       = fast ? measured - target : target - measured;
    assign first_error = first_count >= LONG_TARGET ? first_count - LONG_TARGET
                                                    : LONG_TARGET - first_count;

    always_comb begin
        if (step == NEIGHBOUR_STEP && error >= first_error) begin
            kept_band  = first_band;
            kept_count = first_count;
        end else begin
            kept_band  = code;
            kept_count = measured;
        end
    end

    // End band short of the target
    assign end_short = (kept_band == '0 && kept_count <= LONG_TARGET - END_SHORT) ||
                       (kept_band == LAST_BAND && kept_count >= LONG_TARGET + END_SHORT);

    // Sequencer
    state_t     current;
    state_t     next;
    logic       restart_search;
    logic       restart_next;
    logic       retried;
    logic       retried_next;
    logic       window_miss;
    logic       miss_next;
    logic       clipped_relock;
    logic       relock_next;
    logic [6:0] inwin_count;
    logic [6:0] inwin_next;
    logic [7:0] timer;
    logic [7:0] timer_next;
    logic [2:0] step_next;
    logic [3:0] code_next;
    logic [3:0] first_band_next;
    logic [9:0] first_count_next;
    logic       request_next;
    logic       preset_request;

    always_comb begin
        next             = current;
        restart_next     = restart_search;
        retried_next     = retried;
        miss_next        = 1'b0;
        relock_next      = clipped_relock;
        inwin_next       = '0;
        timer_next       = '0;
        step_next        = '0;
        code_next        = code;
        first_band_next  = first_band;
        first_count_next = first_count;
        request_next     = 1'b0;

        case (current)
            RESET: begin
                code_next = SEARCH_START;
                if (ref_missing) begin
                    next         = HOLD;
                    restart_next = 1'b1;
                end else if (ref_back) begin
                    if (override)
                        next = ACQUIRE;
                    else
                        next = SEARCH;
                end
            end

            SEARCH: begin
                step_next    = step;
                request_next = count_request;
                if (ref_missing) begin
                    next         = HOLD;
                    restart_next = 1'b1;
                    code_next    = SEARCH_START;
                end else if (override) begin
                    // override: preset only, then ACQUIRE
                    timer_next = timer + 8'd1;
                    if (timer == SETTLE_LAST)
                        next = ACQUIRE;
                end else if (!count_request) begin
                    timer_next = timer + 8'd1;
                    if (timer == SETTLE_LAST)
                        request_next = 1'b1;
                end else if (count_ready) begin
                    request_next = 1'b0;
                    step_next    = step + 3'd1;

                    // upper bits
                    if (step < LSB_STEP) begin
                        code_next = (fast ? code : code & ~trial_bit) | (trial_bit >> 1);

                    // LSB trial, then its neighbour toward the target. The trial is an odd
                    // code, so only band 15 reading fast lacks a neighbour, and it is kept
                    // without one rather than wrapping to band 0.
                    end else if (step == LSB_STEP && !(fast && code == LAST_BAND)) begin
                        first_band_next  = code;
                        first_count_next = measured;
                        if (fast)
                            code_next = code + 4'd1;
                        else
                            code_next = code - 4'd1;

                    // keep the closer band
                    end else begin
                        code_next = kept_band;
                        if (end_short)
                            next = FAIL;
                        else
                            next = ACQUIRE;
                    end
                end
            end

            ACQUIRE:
                if (ref_missing) begin
                    next = HOLD;
                end else if (in_window && inwin_count + 7'd1 == LOCK_CYCLES) begin
                    next       = LOCKED;
                    inwin_next = LOCK_CYCLES;
                end else if (timer == ACQUIRE_LAST) begin
                    // time-out: one more search, then FAIL
                    if (retried) begin
                        next = FAIL;
                    end else begin
                        next         = SEARCH;
                        retried_next = 1'b1;
                        code_next    = SEARCH_START;
                    end
                end else begin
                    timer_next = timer + 8'd1;
                    if (in_window)
                        inwin_next = inwin_count + 7'd1;
                end

            // A stray lockdet flag must not stop the outputs, so one out-of-window cycle alone
            // keeps LOCKED and two in a row leave it with the full pump. A missing reference edge
            // flags a cycle and, 0 to 3 clk_fb cycles later, shows a ref4 gap. The gap in a
            // flagged cycle, or in the cycle after one, closes lock and the gate at once. The band
            // and the phase are still good, so the relock in ACQUIRE keeps the pump clipped.
            //
            // Latency from the missing reference edge T at the PFD to the clk_log edge that
            // closes the gate, with fb on the reference and the clk_fb falling edges at T + 2 ns
            // + k x 4 ns (k = 0, 1, ...). ref4 and the flag both reach their synchronisers ahead
            // of the falling edge that follows their reference edge (ref4 about 1.75 ns ahead).
            //
            //   k = 0       early is captured, DN having stayed high past lockdet's sample
            //   k = 1       early through the second synchroniser stage
            //   k = 2       the flag enters flag_history (T + 10 ns)
            //   k = 2 to 5  the ref4 gap enters gap_history: k = 2 when the missing edge is the
            //               one that would have raised ref4, k = 5 when it is the one after it
            //   k + 0 to 3  the clk_log cycle holding the gap ends, 2.15 ns after a falling edge
            //
            // The gate thus falls 12.15 ns after the missing edge at best and 36.15 ns at worst
            // (gap at k = 5 in the first slot of its clk_log cycle), plus clk-to-q. A ref4 that
            // reached its synchroniser just after that falling edge instead would move the gap,
            // still within the cycle after the flag, one clk_fb cycle later (40.15 ns).
            //
            // After 256 cycles in LOCKED the loop has proved its band, so a later time-out
            // gets its own retry. Clearing the retry on entry instead would let a railed loop
            // that passes through lock retry for ever. To stay in window for 64 + 256 cycles
            // (1280 reference periods) a railed loop must drift less than 2 x 203 ps over them
            // (the narrowest lockdet window in the pfd bench, schematic), so it must sit within
            // 0.6 MHz of its reach.
            LOCKED: begin
                if (timer == PROVEN_LAST) begin
                    timer_next   = timer;
                    retried_next = 1'b0;
                end else begin
                    timer_next = timer + 8'd1;
                end

                if (ref_missing) begin
                    next = HOLD;
                end else if (gap_out || (ref4_gap && window_miss)) begin
                    next        = ACQUIRE;
                    relock_next = 1'b1;
                end else if (in_window) begin
                    inwin_next = inwin_count;
                end else if (window_miss) begin
                    next = ACQUIRE;
                end else begin
                    inwin_next = inwin_count;
                    miss_next  = 1'b1;
                end
            end

            HOLD:
                if (ref_back) begin
                    restart_next = 1'b0;
                    if (!restart_search || override)
                        next = ACQUIRE;
                    else
                        next = SEARCH;
                end

            FAIL:
                next = FAIL;

            default: begin
                next         = RESET;
                restart_next = 1'b0;
                code_next    = SEARCH_START;
            end
        endcase

        // fresh timer and search step on every state change
        if (next != current)
            timer_next = '0;
        if (next != SEARCH) begin
            step_next    = '0;
            request_next = 1'b0;
        end
        if (next != ACQUIRE)
            relock_next = 1'b0;
    end

    always_ff @(posedge clk_log or negedge log_rst_n)
        if (!log_rst_n) begin
            current        <= RESET;
            restart_search <= 1'b0;
            retried        <= 1'b0;
            window_miss    <= 1'b0;
            clipped_relock <= 1'b0;
            inwin_count    <= '0;
            return_count   <= '0;
            timer          <= '0;
            step           <= '0;
            code           <= SEARCH_START;
            first_band     <= SEARCH_START;
            first_count    <= '0;
            count_request  <= 1'b0;
            count_long     <= 1'b0;
            bank           <= SEARCH_START;
            pump_en        <= 1'b0;
            pump_clip      <= 1'b0;
            preset_request <= 1'b1;
            lock           <= 1'b0;
            gate           <= 1'b0;
            ref_lost       <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            current        <= next;
            restart_search <= restart_next;
            retried        <= retried_next;
            window_miss    <= miss_next;
            clipped_relock <= relock_next;
            inwin_count    <= inwin_next;
            return_count   <= return_next;
            timer          <= timer_next;
            step           <= step_next;
            code           <= code_next;
            first_band     <= first_band_next;
            first_count    <= first_count_next;
            count_request  <= request_next;
            count_long     <= step_next >= LSB_STEP;
            bank           <= override ? bank_ovr_sync : code_next;
            pump_en        <= next == ACQUIRE || next == LOCKED;
            pump_clip      <= next == LOCKED || relock_next;
            preset_request <= next == RESET || next == SEARCH || next == FAIL ||
                              (next == HOLD && restart_next);
            lock           <= next == LOCKED;
            gate           <= next == LOCKED && output_enable;
            ref_lost       <= next == HOLD;
            cal_fail       <= next == FAIL;
        end

    assign state = current;

    // Preset release, back in the clk_fb domain
    //
    // The pump is enabled on the clk_log edge that enters ACQUIRE and the preset switch
    // opens on the next clk_fb falling edge, about 2 ns later, so the pump works against
    // the preset switch for half a reference period. On a time-out the order is the other
    // way round: the pump turns off on the clk_log edge and the preset closes about 2 ns
    // later, which C1 bridges easily.
    always_ff @(negedge clk_fb or negedge fb_rst_n)
        if (!fb_rst_n) preset <= 1'b1;
        else           preset <= preset_request;

endmodule
