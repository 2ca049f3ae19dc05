`timescale 1ps / 1ps

// Self-checking sequences for suclor_ctrl around a behavioural loop; each check prints one CHECK line
module ctrl_tb;

    localparam logic [2:0] RESET = 3'd0, SEARCH = 3'd1, ACQUIRE = 3'd2, LOCKED = 3'd3, HOLD = 3'd4,
                           FAIL = 3'd5;
    localparam int FB_PERIOD = 4000;
    localparam int REF4_PERIOD = 16000;
    localparam real TARGET_MHZ = 8000.0;
    localparam real REACH_MHZ = 60.0;

    // missing reference edge to the gate falling, as worked out in suclor_ctrl's LOCKED state
    localparam int MISSING_EDGE_BEST = 12150;
    localparam int MISSING_EDGE_LATENCY = 36150;

    logic       clk_fb = 1'b0;
    logic       clk_log = 1'b0;
    logic       ref4_base = 1'b0;
    logic       ref4_notch = 1'b0;
    logic       ref4_extra = 1'b0;
    logic       ref4;
    logic       late_pulse = 1'b0;
    logic       early_pulse = 1'b0;
    logic       late;
    logic       early;
    logic       rst_n = 1'b1;
    logic       oe = 1'b1;
    logic       mode = 1'b0;
    logic       bank_ovr_en = 1'b1;
    logic [3:0] bank_ovr = 4'b1000;
    wire  [3:0] bank;
    wire        pump_en, pump_clip, preset, gate, mode_sel, lock, ref_lost, cal_fail;
    wire  [2:0] state;

    suclor_ctrl dut (.*);

    assign ref4 = (ref4_base & ~ref4_notch) | ref4_extra;

    // Reference divided by 4
    //
    // ref_slip delays every later edge once, as a few missing reference edges do behind
    // the divider.
    logic ref_on = 1'b1;
    int   ref_period = REF4_PERIOD;
    int   ref_slip = 0;
    time  last_ref_edge = 0;

    initial begin
        #20300;
        forever begin
            if (ref_on) begin
                ref4_base = 1'b1;
                last_ref_edge = $time;
            end
            #(ref_period / 2);
            ref4_base = 1'b0;
            #(ref_period - ref_period / 2 + ref_slip);
            ref_slip = 0;
        end
    end

    // Behavioural loop
    //
    // Band b runs at band_top_mhz - b * band_step_mhz with Vctrl at the preset. With the pump
    // on and the target within REACH_MHZ of the band, the loop locks at once, and clk_fb rises
    // 300 ps ahead of every ref4 edge, so each clk_fb falling edge is 1.7 ns from a ref4 edge.
    // Otherwise it rails at the end of its reach and lockdet flags every cycle. With both
    // pump and preset off it drifts to the low end of its reach.
    real band_top_mhz = 8600.0;
    real band_step_mhz = 75.0;
    bit  loop_lockable = 1'b1;
    bit  railing = 1'b0;
    bit  rail_slow = 1'b0;
    int  this_period = FB_PERIOD;

    function automatic real band_mhz(input logic [3:0] code);
        return band_top_mhz - band_step_mhz * code;
    endfunction

    function automatic real target_mhz();
        return TARGET_MHZ * REF4_PERIOD / ref_period;
    endfunction

    function automatic int period_ps(input real mhz);
        return $rtoi(FB_PERIOD * TARGET_MHZ / mhz + 0.5);
    endfunction

    function automatic int next_period(input longint now);
        real    band;
        real    target;
        longint origin;
        longint quarter;
        band    = band_mhz(bank);
        target  = target_mhz();
        railing = 1'b0;
        if (pump_en !== 1'b1) begin
            if (preset === 1'b1)
                return period_ps(band);
            return period_ps(band - REACH_MHZ);
        end
        if (loop_lockable && band >= target - REACH_MHZ && band <= target + REACH_MHZ) begin
            quarter = ref_period / 4;
            origin  = last_ref_edge;
            origin  = origin - 300;
            return origin + quarter * ((now - origin + 3000 + quarter - 1) / quarter) - now;
        end
        railing   = 1'b1;
        rail_slow = band < target;
        if (!loop_lockable)
            return period_ps(band);
        if (rail_slow)
            return period_ps(band + REACH_MHZ);
        return period_ps(band - REACH_MHZ);
    endfunction

    assign late  = late_pulse | (railing & rail_slow);
    assign early = early_pulse | (railing & ~rail_slow);

    // Clocks
    //
    // clk_log is clk_fb divided by 4 and rises 150 ps after a clk_fb rising edge, as it
    // does behind the TSPC divider. Both clocks start at 20 ns, after the first reset.
    int fb_phase = 0;

    initial begin
        #20000;
        forever begin
            clk_fb = 1'b1;
            this_period = next_period($time);
            #(this_period / 2);
            clk_fb = 1'b0;
            #(this_period - this_period / 2);
        end
    end

    always @(posedge clk_fb) begin
        if (fb_phase == 0) clk_log <= #150 1'b1;
        if (fb_phase == 2) clk_log <= #150 1'b0;
        fb_phase <= (fb_phase + 1) % 4;
    end

    // Result lines
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok)
            $display("CHECK %s PASS %s", name, detail);
        else begin
            $display("CHECK %s FAIL %s", name, detail);
            failures++;
        end
    endtask

    task automatic wait_state(input logic [2:0] want, input int max_cycles, output bit reached);
        int cycles = 0;
        reached = 1'b0;
        while (!reached && cycles < max_cycles) begin
            @(negedge clk_log);
            cycles++;
            reached = state == want;
        end
        #1;
    endtask

    task automatic wait_lock(input int max_cycles, output int cycles);
        cycles = 0;
        while (!lock && cycles < max_cycles) begin
            @(negedge clk_log);
            cycles++;
        end
        #1;
    endtask

    task automatic pulse_flag(input bit use_late);
        @(posedge clk_fb);
        #500;
        if (use_late) late_pulse = 1'b1;
        else          early_pulse = 1'b1;
        #3000;
        late_pulse  = 1'b0;
        early_pulse = 1'b0;
    endtask

    // One reference edge left out, the slot'th after a rising ref4 edge (1 to 4). lockdet flags
    // the fb edge that meets it, and every later ref4 edge comes a reference period late.
    task automatic miss_one_edge(input int slot, output time missing_edge);
        @(posedge ref4_base);
        missing_edge = $time - 300 + slot * FB_PERIOD;
        ref_slip = FB_PERIOD;
        #(slot * FB_PERIOD - 300 + 500);
        early_pulse = 1'b1;
        #3000 early_pulse = 1'b0;
    endtask

    // Monitors
    logic [15:0] outputs;
    bit   reset_seen = 1'b0;
    bit   unknown_seen = 1'b0;
    bit   float_seen = 1'b0;
    bit   search_seen = 1'b0;
    bit   preset_seen = 1'b0;
    time  pump_on_at = 0;
    time  preset_off_at = 0;
    time  missing_at = 0;

    assign outputs = {bank, pump_en, pump_clip, preset, gate, mode_sel, lock, ref_lost, cal_fail, state};

    always @(clk_fb or clk_log or outputs)
        if (reset_seen && ^outputs === 1'bx) unknown_seen = 1'b1;

    // Read just after each clk_fb falling edge, when the preset has followed the sequencer.
    // That leaves out the 2 ns between a time-out's clk_log edge and the preset closing.
    always @(negedge clk_fb) begin
        #1;
        if (reset_seen && rst_n && !pump_en && !preset && !ref_lost) float_seen = 1'b1;
    end

    always @(negedge clk_log) begin
        if (state == SEARCH) search_seen = 1'b1;
        if (preset) preset_seen = 1'b1;
    end

    int   ref4_changes = 0;
    always @(ref4) ref4_changes++;

    always @(posedge dut.ref_missing) missing_at = $time;

    time gate_fell_at = 0;
    time lock_fell_at = 0;
    time hold_at = 0;
    bit  clip_dropped = 1'b0;
    bit  clipped_acquire_seen = 1'b0;

    always @(negedge gate) gate_fell_at = $time;
    always @(negedge lock) lock_fell_at = $time;
    always @(posedge ref_lost) hold_at = $time;
    always @(negedge pump_clip) clip_dropped = 1'b1;
    always @(negedge clk_log)
        if (state == ACQUIRE && pump_clip) clipped_acquire_seen = 1'b1;
    always @(posedge pump_en) pump_on_at = $time;
    always @(negedge preset) preset_off_at = $time;

    // Search, time-out and state-change record
    //
    // Each finished window is checked against the count that its band must give, good to one.
    int         log_cycle = 0;
    string      trials = "";
    string      windows = "";
    string      settles = "";
    int         settle_windows = 0;
    int         windows_done = 0;
    bit         settles_ok = 1'b1;
    string      counts = "";
    bit         counts_ok = 1'b1;
    bit         pump_in_search = 1'b0;
    int         trial_starts[$];
    int         search_cycles[$];
    int         acquire_cycles[$];
    int         entry_cycle = 0;
    logic [2:0] last_state = RESET;
    logic [2:0] hold_from = RESET;
    logic [3:0] last_bank = 4'b1000;
    logic       last_request = 1'b0;
    logic       last_done = 1'b0;
    time        released_at = 0;
    int         release_cycle = 0;
    time        lock_at = 0;
    bit         lock_seen = 1'b0;
    bit         acquire_seen = 1'b0;
    bit         ref_lost_seen = 1'b0;
    bit         hold_seen = 1'b0;
    string      bank_path = "";

    task automatic clear_search();
        trials = "";
        windows = "";
        settles = "";
        counts = "";
        settle_windows = 0;
        windows_done = 0;
        settles_ok = 1'b1;
        counts_ok = 1'b1;
        pump_in_search = 1'b0;
    endtask

    task automatic clear_record();
        clear_search();
        trial_starts.delete();
        search_cycles.delete();
        acquire_cycles.delete();
        lock_seen = 1'b0;
        acquire_seen = 1'b0;
        ref_lost_seen = 1'b0;
        hold_seen = 1'b0;
        bank_path = $sformatf(" %0d", bank);
    endtask

    always @(posedge clk_log) log_cycle++;

    always @(negedge clk_log) begin
        if (state != last_state) begin
            if (last_state == SEARCH) search_cycles.push_back(log_cycle - entry_cycle);
            if (last_state == ACQUIRE) acquire_cycles.push_back(log_cycle - entry_cycle);
            if (state == ACQUIRE) acquire_seen = 1'b1;
            if (state == HOLD) begin
                hold_seen = 1'b1;
                hold_from = last_state;
            end
            entry_cycle = log_cycle;
        end
        if (state == SEARCH && (last_state != SEARCH || bank != last_bank))
            trial_starts.push_back(log_cycle);
        if (state == SEARCH && (pump_en || !preset)) pump_in_search = 1'b1;
        if (dut.count_request && !last_request) begin
            settles = {settles, $sformatf(" %0d", log_cycle - trial_starts[$])};
            settle_windows++;
            if (log_cycle - trial_starts[$] != 16) settles_ok = 1'b0;
        end
        if (lock && !lock_seen) begin
            lock_seen = 1'b1;
            lock_at = $time;
        end
        if (ref_lost) ref_lost_seen = 1'b1;
        if (bank != last_bank) bank_path = {bank_path, $sformatf(" %0d", bank)};
        last_state = state;
        last_bank = bank;
        last_request = dut.count_request;
    end

    // count_done may last less than a clk_log cycle, so it is read where the sequencer reads it
    always @(posedge clk_log) begin
        int  window;
        real expected;
        if (dut.count_done && !last_done) begin
            window = dut.count_long ? 128 : 64;
            expected = window * $itor(ref_period) / period_ps(band_mhz(bank));
            trials = {trials, $sformatf(" %0d", bank)};
            windows = {windows, $sformatf(" %0d", window)};
            counts = {counts, $sformatf(" %0d/%.2f", dut.fb_count, expected)};
            windows_done++;
            if (dut.fb_count < expected - 1.0 || dut.fb_count > expected + 1.0) counts_ok = 1'b0;
        end
        last_done = dut.count_done;
    end

    // Reset with the clocks running, then a fresh case
    task automatic restart(input bit use_override, input logic [3:0] override_band,
                           input real top_mhz, input real step_mhz, input bit reference);
        rst_n = 1'b0;
        bank_ovr_en = use_override;
        bank_ovr = override_band;
        band_top_mhz = top_mhz;
        band_step_mhz = step_mhz;
        loop_lockable = 1'b1;
        ref_period = REF4_PERIOD;
        ref_on = reference;
        oe = 1'b1;
        mode = 1'b0;
        #40000;
        clear_record();
        rst_n = 1'b1;
        released_at = $time;
        release_cycle = log_cycle;
    endtask

    // One search to its end, with its checks
    task automatic run_search(input string name, input string want_trials, input string want_windows,
                              input logic [3:0] want_band, input logic [2:0] want_state);
        bit reached;
        int cycles;
        wait_state(want_state, 800, reached);
        check({name, "_trials"}, trials == want_trials, $sformatf("bands%s", trials));
        check({name, "_windows"}, windows == want_windows, $sformatf("windows%s", windows));
        check({name, "_counts"}, counts_ok, $sformatf("count/expected%s", counts));
        check({name, "_settle"}, settles_ok && settle_windows == windows_done,
              $sformatf("clk_log cycles before each window%s", settles));
        check({name, "_pump_off"}, !pump_in_search, "pump_en high or preset open in SEARCH");
        check({name, "_band"}, reached && bank == want_band,
              $sformatf("state %0d bank %b", state, bank));
    endtask

    // Sequences
    bit   reached;
    int   cycles;
    int   previous_count;
    bit   steps_ok;
    bit   lock_kept;
    time  loss_seen_at;
    time  return_started_at;
    logic [3:0] bank_before;
    string steps;
    bit   edges_ok;
    string edge_counts;
    time  missing_at_pfd;
    time  latency;
    time  latency_min;
    time  latency_max;
    bit   edge_ok;
    bit   clip_ok;
    bit   relock_ok;
    string edge_detail;

    initial begin
        // Reset asserted with the clocks stopped
        #1000 rst_n = 1'b0;
        #1000 reset_seen = 1'b1;
        check("reset_without_clock",
              ^outputs !== 1'bx && state == RESET && !pump_en && preset && !lock && !gate &&
              !ref_lost && !cal_fail && bank == 4'b1000,
              $sformatf("outputs %b", outputs));
        #28000 rst_n = 1'b1;

        // Override path straight to ACQUIRE
        wait_state(ACQUIRE, 40, reached);
        check("override_enters_acquire", reached && !search_seen, $sformatf("state %0d", state));
        check("override_bank", bank == 4'b1000, $sformatf("bank %b", bank));
        @(negedge clk_log);
        check("pump_before_preset_release",
              pump_on_at > 0 && preset_off_at > pump_on_at && preset_off_at - pump_on_at <= 4000,
              $sformatf("pump on %0t, preset off %0t", pump_on_at, preset_off_at));

        // In-window count and lock
        steps_ok = 1'b1;
        previous_count = dut.inwin_count;
        cycles = 0;
        while (!lock && cycles < 100) begin
            @(negedge clk_log);
            cycles++;
            if (dut.inwin_count != previous_count + 1) steps_ok = 1'b0;
            if (!lock && dut.inwin_count >= 64) steps_ok = 1'b0;
            previous_count = dut.inwin_count;
        end
        check("inwin_count_steps_by_one", steps_ok, $sformatf("count %0d", dut.inwin_count));
        check("lock_at_64_in_window", lock && dut.inwin_count == 64 && state == LOCKED,
              $sformatf("lock %b count %0d", lock, dut.inwin_count));
        check("gate_opens_with_lock", gate, "gate low while locked with oe high");

        // Every locked cycle sees ref4 rise and fall, and counts the rising edge alone
        edges_ok = 1'b1;
        edge_counts = "";
        @(posedge clk_log);
        ref4_changes = 0;
        repeat (64) begin
            @(posedge clk_log);
            edge_counts = {edge_counts, $sformatf("%0d", $countones(dut.edge_history))};
            if ($countones(dut.edge_history) != 1 || ref4_changes != 2 || !dut.in_window || state != LOCKED)
                edges_ok = 1'b0;
            ref4_changes = 0;
        end
        check("locked_cycles_hold_one_rising_edge", edges_ok,
              $sformatf("edges counted per cycle %s", edge_counts));

        // One late flag in LOCKED keeps lock and the gate
        repeat (4) @(negedge clk_log);
        lock_kept = 1'b1;
        fork
            pulse_flag(1'b1);
            repeat (8) begin
                @(negedge clk_log);
                if (!lock || !gate || state != LOCKED) lock_kept = 1'b0;
            end
        join
        check("isolated_flag_keeps_lock", lock_kept && dut.inwin_count == 64,
              $sformatf("state %0d lock %b gate %b", state, lock, gate));

        // Flags two cycles apart keep it too, because a clean cycle lies between
        lock_kept = 1'b1;
        fork
            begin
                pulse_flag(1'b0);
                #(8 * FB_PERIOD - 3600);
                pulse_flag(1'b1);
            end
            repeat (10) begin
                @(negedge clk_log);
                if (!lock || !gate || state != LOCKED) lock_kept = 1'b0;
            end
        join
        check("spaced_flags_keep_lock", lock_kept, $sformatf("state %0d lock %b gate %b", state, lock, gate));

        // Flags in two consecutive cycles drop lock and close the gate
        repeat (4) @(negedge clk_log);
        pulse_flag(1'b1);
        #(4 * FB_PERIOD - 3600);
        pulse_flag(1'b1);
        wait_state(ACQUIRE, 4, reached);
        check("consecutive_flags_drop_lock", reached && !lock && !gate && dut.inwin_count == 0,
              $sformatf("state %0d lock %b gate %b", state, lock, gate));
        check("consecutive_flags_full_pump", reached && pump_en && !pump_clip,
              $sformatf("pump_en %b pump_clip %b", pump_en, pump_clip));

        // An early flag in ACQUIRE restarts the count
        repeat (30) @(negedge clk_log);
        pulse_flag(1'b0);
        repeat (4) @(negedge clk_log);
        check("early_flag_clears_count", state == ACQUIRE && dut.inwin_count < 4,
              $sformatf("count %0d", dut.inwin_count));

        // Two ref4 edges in one clk_log cycle
        //
        // A notch over the second high sample and a pulse over the first low sample make
        // the synchroniser read high, low, high, low. Whatever the clk_log phase, one
        // cycle then holds two edges and none holds zero.
        repeat (30) @(negedge clk_log);
        @(posedge ref4_base);
        #4700 ref4_notch = 1'b1;
        #3000 ref4_notch = 1'b0;
        #1000 ref4_extra = 1'b1;
        #3000 ref4_extra = 1'b0;
        repeat (3) @(negedge clk_log);
        check("double_edge_clears_count", state == ACQUIRE && dut.inwin_count < 4,
              $sformatf("count %0d", dut.inwin_count));
        wait_lock(80, cycles);
        check("relock_after_flag", lock && cycles >= 58, $sformatf("lock after %0d cycles", cycles));

        // The same double edge in LOCKED is one out-of-window cycle
        repeat (4) @(negedge clk_log);
        lock_kept = 1'b1;
        fork
            begin
                @(posedge ref4_base);
                #4700 ref4_notch = 1'b1;
                #3000 ref4_notch = 1'b0;
                #1000 ref4_extra = 1'b1;
                #3000 ref4_extra = 1'b0;
            end
            repeat (8) begin
                @(negedge clk_log);
                if (!lock || !gate) lock_kept = 1'b0;
            end
        join
        check("double_edge_keeps_lock", lock_kept, $sformatf("state %0d lock %b", state, lock));

        // One missing reference edge in each of the four slots after a rising ref4 edge, against
        // each of the four clk_log phases. Each miss moves ref4 one clk_fb cycle along the clk_log
        // grid, so the sixteen cover every pair.
        latency_min = 0;
        latency_max = 0;
        edge_ok = 1'b1;
        clip_ok = 1'b1;
        relock_ok = 1'b1;
        edge_detail = "";
        for (int miss = 0; miss < 16; miss++) begin
            wait_lock(100, cycles);
            repeat (4) @(negedge clk_log);
            bank_before = bank;
            search_seen = 1'b0;
            hold_seen = 1'b0;
            clip_dropped = 1'b0;
            gate_fell_at = 0;
            lock_fell_at = 0;
            miss_one_edge(1 + (miss + miss / 4) % 4, missing_at_pfd);
            wait_state(ACQUIRE, 6, reached);
            if (!reached || gate || lock || gate_fell_at == 0 || lock_fell_at != gate_fell_at) begin
                edge_ok = 1'b0;
                edge_detail = {edge_detail, " open"};
            end else begin
                latency = gate_fell_at - missing_at_pfd;
                if (latency_min == 0 || latency < latency_min) latency_min = latency;
                if (latency > latency_max) latency_max = latency;
                edge_detail = {edge_detail, $sformatf(" %0d", latency)};
            end
            wait_lock(100, cycles);
            if (clip_dropped) clip_ok = 1'b0;
            if (!lock || !gate || !pump_clip || state != LOCKED || search_seen || hold_seen ||
                bank != bank_before || cycles < 64)
                relock_ok = 1'b0;
        end
        check("missing_edge_closes_gate", edge_ok && latency_max <= MISSING_EDGE_LATENCY,
              $sformatf("gate fell%s ps after each missing edge", edge_detail));
        check("missing_edge_latency_range",
              latency_min == MISSING_EDGE_BEST && latency_max == MISSING_EDGE_LATENCY,
              $sformatf("%0d to %0d ps", latency_min, latency_max));
        check("missing_edge_keeps_clip", clip_ok, "pump_clip fell between a missing edge and the relock");
        check("missing_edge_relocks", relock_ok,
              $sformatf("state %0d lock %b gate %b SEARCH seen %b HOLD seen %b bank %0d", state, lock, gate,
                        search_seen, hold_seen, bank));
        $display("TIMING missing_edge gate_ps %0d %0d", latency_min, latency_max);

        // Three missing reference edges: a 7-cycle ref4 gap, short of a loss, and the
        // lockdet flags that follow while the loop recovers
        @(posedge ref4_base);
        ref_slip = 3 * FB_PERIOD;
        #4500 early_pulse = 1'b1;
        #(20 * FB_PERIOD) early_pulse = 1'b0;
        check("missing_edges_drop_lock", state == ACQUIRE && !lock && !gate && !ref_lost_seen && !hold_seen,
              $sformatf("state %0d lock %b gate %b ref_lost seen %b", state, lock, gate, ref_lost_seen));
        check("missing_edges_keep_clip", pump_en && pump_clip, $sformatf("pump_clip %b", pump_clip));
        wait_lock(80, cycles);
        check("relock_after_missing_edges", lock, "no lock");

        // Reference 3 % slow: the band cannot reach it, so the loop rails and flags
        //
        // ACQUIRE times out after 256 cycles and, under the override, presets Vctrl again.
        ref_period = 16500;
        wait_state(ACQUIRE, 4, reached);
        check("slow_reference_drops_lock", reached && !lock && !gate, $sformatf("state %0d", state));
        cycles = 0;
        reached = 1'b0;
        search_seen = 1'b0;
        while (cycles < 300) begin
            @(negedge clk_log);
            cycles++;
            if (lock || ref_lost) reached = 1'b1;
        end
        check("no_lock_with_slow_reference", !reached, "lock or ref_lost rose");
        check("override_time_out_presets_again", search_seen && dut.retried && !cal_fail,
              $sformatf("SEARCH seen %b retried %b cal_fail %b", search_seen, dut.retried, cal_fail));
        ref_period = REF4_PERIOD;
        wait_lock(120, cycles);
        check("lock_after_frequency_step", lock, "no lock");

        // Loss of reference in LOCKED
        //
        // The first missing ref4 edge shows as a gap and closes the gate, and the loop waits in
        // ACQUIRE with the clip on until the loss is confirmed.
        bank_before = bank;
        clipped_acquire_seen = 1'b0;
        gate_fell_at = 0;
        @(posedge ref4_base);
        ref_on = 1'b0;
        wait_state(HOLD, 20, reached);
        loss_seen_at = $time;
        check("loss_enters_hold",
              reached && ref_lost && !pump_en && !pump_clip && !preset && !gate && !lock && bank == bank_before,
              $sformatf("state %0d outputs %b", state, outputs));
        check("loss_closes_gate_on_the_gap",
              hold_from == ACQUIRE && clipped_acquire_seen && gate_fell_at > 0 && gate_fell_at < hold_at,
              $sformatf("HOLD entered from state %0d, clipped ACQUIRE %b, gate fell %0t before HOLD",
                        hold_from, clipped_acquire_seen, hold_at - gate_fell_at));
        check("loss_within_32_periods", loss_seen_at - last_ref_edge <= 32 * FB_PERIOD,
              $sformatf("%0t after the last edge", loss_seen_at - last_ref_edge));
        // Two synchroniser cycles and the edge register come before the 8 counted cycles
        check("loss_needs_8_missing_cycles",
              missing_at - last_ref_edge > 9.5 * FB_PERIOD && missing_at - last_ref_edge <= 11 * FB_PERIOD,
              $sformatf("ref_missing %0t after the last edge", missing_at - last_ref_edge));
        search_seen = 1'b0;
        preset_seen = 1'b0;
        repeat (125) @(negedge clk_log);
        check("hold_keeps_state", state == HOLD && !pump_en && ref_lost, $sformatf("state %0d", state));
        ref_on = 1'b1;
        @(posedge ref4_base);
        return_started_at = $time;
        wait_state(ACQUIRE, 8, reached);
        check("return_to_acquire", reached && pump_en && !ref_lost && !search_seen && !preset_seen,
              $sformatf("state %0d search %b preset %b", state, search_seen, preset_seen));
        check("return_with_full_pump", reached && !pump_clip, $sformatf("pump_clip %b", pump_clip));
        check("return_needs_4_cycles",
              $time - return_started_at > 4 * REF4_PERIOD && $time - return_started_at <= 6 * REF4_PERIOD,
              $sformatf("ACQUIRE %0t after the first edge", $time - return_started_at));
        wait_lock(80, cycles);
        check("relock_after_loss", lock, "no lock");

        // Output enable and mode
        oe = 1'b0;
        repeat (4) @(negedge clk_log);
        check("gate_needs_oe", lock && !gate, $sformatf("lock %b gate %b", lock, gate));
        oe = 1'b1;
        mode = 1'b1;
        repeat (3) @(negedge clk_log);
        check("mode_sel_follows_mode", mode_sel && gate, $sformatf("mode_sel %b", mode_sel));
        mode = 1'b0;

        // Reset in mid-run
        @(posedge clk_fb);
        #700 rst_n = 1'b0;
        #10;
        check("async_reset_assert", state == RESET && !pump_en && preset && !lock && !gate,
              $sformatf("outputs %b", outputs));

        // Search that keeps its LSB trial: band 5 at 8020 MHz, band 6 at 7925 MHz
        restart(1'b0, 4'b0000, 8495.0, 95.0, 1'b1);
        run_search("search_trial", " 8 4 6 5 6", " 64 64 64 128 128", 4'd5, ACQUIRE);
        wait_lock(80, cycles);
        check("search_trial_locks", lock && bank == 4'd5, $sformatf("lock %b bank %0d", lock, bank));
        $display("TIMING search_trial release_to_lock_ns %0d", (lock_at - released_at) / 1000);

        // Every band at 8.0 GHz, so clk_log runs at 62.5 MHz throughout and each step takes
        // a whole number of cycles. Band 15 reads the target, so the search ends after four
        // windows.
        restart(1'b0, 4'b0000, 8000.0, 0.0, 1'b1);
        run_search("search_flat", " 8 12 14 15", " 64 64 64 128", 4'd15, ACQUIRE);
        wait_lock(80, cycles);
        check("search_flat_locks", lock, "no lock");
        steps = "";
        foreach (trial_starts[index])
            if (index > 0) steps = {steps, $sformatf(" %0d", trial_starts[index] - trial_starts[index - 1])};
        $display("TIMING search_flat release_to_search %0d", trial_starts[0] - release_cycle);
        $display("TIMING search_flat steps%s %0d", steps, search_cycles[0] - (trial_starts[$] - trial_starts[0]));
        $display("TIMING search_flat acquire_to_lock %0d", (lock_at - released_at) / FB_PERIOD / 4 -
                 (trial_starts[0] - release_cycle) - search_cycles[0]);

        // Search that takes the neighbour below its LSB trial: band 10 at 8032 MHz, band 11 at 7937 MHz
        restart(1'b0, 4'b0000, 8982.0, 95.0, 1'b1);
        run_search("search_neighbour", " 8 12 10 11 10", " 64 64 64 128 128", 4'd10, ACQUIRE);
        wait_lock(80, cycles);
        check("search_neighbour_locks", lock && bank == 4'd10, $sformatf("lock %b bank %0d", lock, bank));

        // ACQUIRE time-out: one more search, then cal_fail
        restart(1'b0, 4'b0000, 8495.0, 95.0, 1'b1);
        loop_lockable = 1'b0;
        run_search("timeout_first", " 8 4 6 5 6", " 64 64 64 128 128", 4'd5, ACQUIRE);
        clear_search();
        wait_state(SEARCH, 300, reached);
        check("timeout_searches_again",
              reached && acquire_cycles.size() == 1 && acquire_cycles[0] == 256 && bank == 4'b1000 &&
              !pump_en && preset && !cal_fail && !lock_seen,
              $sformatf("ACQUIRE for %0d cycles, bank %b", acquire_cycles.size() ? acquire_cycles[0] : -1, bank));
        run_search("timeout_second", " 8 4 6 5 6", " 64 64 64 128 128", 4'd5, ACQUIRE);
        wait_state(FAIL, 300, reached);
        check("timeout_twice_fails",
              reached && acquire_cycles.size() == 2 && acquire_cycles[1] == 256 && cal_fail,
              $sformatf("state %0d, ACQUIRE for %0d cycles", state, acquire_cycles.size() > 1 ? acquire_cycles[1] : -1));
        check("fail_outputs", !pump_en && preset && !gate && !lock && !ref_lost && bank == 4'd5,
              $sformatf("outputs %b", outputs));
        ref_on = 1'b0;
        repeat (100) @(negedge clk_log);
        ref_on = 1'b1;
        repeat (100) @(negedge clk_log);
        check("fail_is_sticky", state == FAIL && cal_fail && !pump_en && preset && !gate && !ref_lost_seen,
              $sformatf("state %0d outputs %b", state, outputs));
        rst_n = 1'b0;
        #10;
        check("reset_clears_fail", state == RESET && !cal_fail, $sformatf("outputs %b", outputs));

        // The target moves past the band's reach twice, with a proven lock in between
        //
        // Band 5 runs at 8020 MHz, band 6 at 7925 MHz and band 7 at 7830 MHz, and each new target
        // sits 10 MHz above its band, 85 MHz beyond the kept band's reach.
        restart(1'b0, 4'b0000, 8495.0, 95.0, 1'b1);
        wait_lock(800, cycles);
        check("retune_first_lock", lock && bank == 4'd5 && !dut.retried,
              $sformatf("lock %b bank %0d retried %b", lock, bank, dut.retried));
        repeat (300) @(negedge clk_log);
        clear_record();
        previous_count = log_cycle;
        ref_period = 16131;
        wait_state(SEARCH, 300, reached);
        check("retune_times_out",
              reached && acquire_cycles.size() == 1 && acquire_cycles[0] == 256 && dut.retried && !cal_fail,
              $sformatf("state %0d, ACQUIRE for %0d cycles, retried %b", state,
                        acquire_cycles.size() ? acquire_cycles[0] : -1, dut.retried));
        wait_lock(800, cycles);
        check("retune_relocks", lock && bank == 4'd6 && !cal_fail,
              $sformatf("lock %b bank %0d cal_fail %b", lock, bank, cal_fail));
        $display("TIMING retune move_to_lock %0d", log_cycle - previous_count);
        cycles = 1;
        lock_kept = 1'b1;
        while (dut.retried && cycles < 400) begin
            @(negedge clk_log);
            cycles++;
            if (state != LOCKED) lock_kept = 1'b0;
        end
        check("retry_cleared_after_256_locked_cycles", lock_kept && !dut.retried && cycles == 257,
              $sformatf("retried %b after %0d LOCKED cycles", dut.retried, cycles - 1));
        clear_record();
        ref_period = 16327;
        wait_state(SEARCH, 300, reached);
        check("second_retune_searches_again",
              reached && acquire_cycles.size() == 1 && acquire_cycles[0] == 256 && !cal_fail,
              $sformatf("state %0d, ACQUIRE for %0d cycles, cal_fail %b", state,
                        acquire_cycles.size() ? acquire_cycles[0] : -1, cal_fail));
        wait_lock(800, cycles);
        check("second_retune_relocks", lock && bank == 4'd7 && !cal_fail && state == LOCKED,
              $sformatf("lock %b bank %0d state %0d", lock, bank, state));

        // A lock that lasts under 256 cycles keeps the retry, so the next time-out fails
        repeat (200) @(negedge clk_log);
        clear_record();
        ref_period = 16131;
        wait_state(FAIL, 300, reached);
        check("short_lock_keeps_retry",
              reached && cal_fail && acquire_cycles.size() == 1 && acquire_cycles[0] == 256 && bank == 4'd7,
              $sformatf("state %0d, ACQUIRE for %0d cycles, bank %0d", state,
                        acquire_cycles.size() ? acquire_cycles[0] : -1, bank));

        // End bands as the LSB trial's result with the neighbour off the end: band 15 at
        // 8015 MHz reads 1 count fast, and band 1 reads slow with band 0 at 7985 MHz 1 count slow
        restart(1'b0, 4'b0000, 8015.0 + 15 * 95.0, 95.0, 1'b1);
        run_search("wrap_high", " 8 12 14 15", " 64 64 64 128", 4'd15, ACQUIRE);
        wait_lock(80, cycles);
        check("wrap_high_keeps_band_15", lock && !cal_fail && bank == 4'd15 && bank_path == " 8 12 14 15",
              $sformatf("lock %b bank path%s", lock, bank_path));
        restart(1'b0, 4'b0000, 7985.0, 95.0, 1'b1);
        run_search("wrap_low", " 8 4 2 1 0", " 64 64 64 128 128", 4'd0, ACQUIRE);
        wait_lock(80, cycles);
        check("wrap_low_keeps_band_0", lock && !cal_fail && bank == 4'd0 && bank_path == " 8 4 2 1 0",
              $sformatf("lock %b bank path%s", lock, bank_path));

        // End bands: 90 MHz beyond band 15, 90 MHz beyond band 0, and 10 MHz beyond band 15
        restart(1'b0, 4'b0000, 9515.0, 95.0, 1'b1);
        run_search("end_high", " 8 12 14 15", " 64 64 64 128", 4'd15, FAIL);
        check("end_high_fails", cal_fail && !acquire_seen && !pump_en && preset,
              $sformatf("cal_fail %b ACQUIRE seen %b", cal_fail, acquire_seen));

        restart(1'b0, 4'b0000, 7910.0, 95.0, 1'b1);
        run_search("end_low", " 8 4 2 1 0", " 64 64 64 128 128", 4'd0, FAIL);
        check("end_low_fails", cal_fail && !acquire_seen && !pump_en && preset,
              $sformatf("cal_fail %b ACQUIRE seen %b", cal_fail, acquire_seen));

        restart(1'b0, 4'b0000, 9435.0, 95.0, 1'b1);
        run_search("end_near", " 8 12 14 15", " 64 64 64 128", 4'd15, ACQUIRE);
        wait_lock(80, cycles);
        check("end_near_locks", lock && !cal_fail, $sformatf("lock %b cal_fail %b", lock, cal_fail));

        // End bands at the threshold
        //
        // The end band runs at 4096 ps and the ref4 period is set so that its count is an
        // exact integer, which the counter then reads whatever the phase: 514 and 513 above
        // the target of 512, and 510 and 511 below it.
        restart(1'b0, 4'b0000, 7812.5 + 15 * 95.0, 95.0, 1'b1);
        ref_period = 16448;
        run_search("end_high_by_two", " 8 12 14 15", " 64 64 64 128", 4'd15, FAIL);
        restart(1'b0, 4'b0000, 7812.5 + 15 * 95.0, 95.0, 1'b1);
        ref_period = 16416;
        run_search("end_high_by_one", " 8 12 14 15", " 64 64 64 128", 4'd15, ACQUIRE);
        wait_lock(80, cycles);
        check("end_high_by_one_locks", lock && !cal_fail, $sformatf("lock %b cal_fail %b", lock, cal_fail));
        restart(1'b0, 4'b0000, 7812.5, 95.0, 1'b1);
        ref_period = 16320;
        run_search("end_low_by_two", " 8 4 2 1 0", " 64 64 64 128 128", 4'd0, FAIL);
        restart(1'b0, 4'b0000, 7812.5, 95.0, 1'b1);
        ref_period = 16352;
        run_search("end_low_by_one", " 8 4 2 1 0", " 64 64 64 128 128", 4'd0, ACQUIRE);
        wait_lock(80, cycles);
        check("end_low_by_one_locks", lock && !cal_fail, $sformatf("lock %b cal_fail %b", lock, cal_fail));

        // Reference missing at reset release, without the override
        restart(1'b0, 4'b0000, 8495.0, 95.0, 1'b0);
        wait_state(HOLD, 20, reached);
        check("reset_loss_raises_ref_lost",
              reached && ref_lost && $time - released_at <= 32 * FB_PERIOD,
              $sformatf("state %0d, %0t after release", state, $time - released_at));
        check("reset_loss_holds_preset", preset && !pump_en && bank == 4'b1000 && !cal_fail,
              $sformatf("outputs %b", outputs));
        repeat (100) @(negedge clk_log);
        ref_on = 1'b1;
        run_search("reset_loss_search", " 8 4 6 5 6", " 64 64 64 128 128", 4'd5, ACQUIRE);
        wait_lock(80, cycles);
        check("reset_loss_locks", lock, "no lock");

        // Reference lost in each search window, and once while a band settles
        for (int step = 0; step <= 5; step++) begin
            restart(1'b0, 4'b0000, 8495.0, 95.0, 1'b1);
            if (step < 5)
                wait (dut.step == step && dut.count_open);
            else
                wait (dut.step == 2 && dut.timer == 8'd8);
            if (step < 5) repeat (10) @(negedge clk_log);
            ref_on = 1'b0;
            wait_state(HOLD, 20, reached);
            check($sformatf("search_loss_%0d_holds", step),
                  reached && ref_lost && preset && !pump_en && bank == 4'b1000,
                  $sformatf("state %0d outputs %b", state, outputs));
            repeat (60) @(negedge clk_log);
            clear_search();
            ref_on = 1'b1;
            run_search($sformatf("search_loss_%0d_restarts", step), " 8 4 6 5 6", " 64 64 64 128 128",
                       4'd5, ACQUIRE);
        end

        // Loss in ACQUIRE after a search: HOLD keeps the band, and the return skips the search
        restart(1'b0, 4'b0000, 8982.0, 95.0, 1'b1);
        wait_state(ACQUIRE, 800, reached);
        repeat (10) @(negedge clk_log);
        ref_on = 1'b0;
        wait_state(HOLD, 20, reached);
        check("acquire_loss_holds", reached && hold_from == ACQUIRE && ref_lost && !pump_en && !preset &&
              bank == 4'd10, $sformatf("state %0d from %0d outputs %b", state, hold_from, outputs));
        repeat (60) @(negedge clk_log);
        search_seen = 1'b0;
        ref_on = 1'b1;
        wait_lock(80, cycles);
        check("acquire_loss_relocks", lock && !search_seen && bank == 4'd10,
              $sformatf("lock %b SEARCH seen %b bank %0d", lock, search_seen, bank));

        // Override with a loop that cannot lock ends in cal_fail after two time-outs
        restart(1'b1, 4'b1000, 8600.0, 75.0, 1'b1);
        loop_lockable = 1'b0;
        wait_state(FAIL, 700, reached);
        check("override_time_out_fails",
              reached && cal_fail && acquire_cycles.size() == 2 && acquire_cycles[0] == 256 &&
              search_cycles.size() == 1 && search_cycles[0] == 16 && bank == 4'b1000,
              $sformatf("state %0d, ACQUIRE dwell %0d, SEARCH %0d cycles", state,
                        acquire_cycles.size() ? acquire_cycles[0] : -1, search_cycles.size() ? search_cycles[0] : -1));

        // Reference missing at reset, override set
        restart(1'b1, 4'b0110, 8450.0, 75.0, 1'b0);
        wait_state(HOLD, 20, reached);
        check("missing_reference_at_reset", reached && ref_lost && preset && !pump_en,
              $sformatf("state %0d", state));
        repeat (200) @(negedge clk_log);
        search_seen = 1'b0;
        ref_on = 1'b1;
        wait_state(ACQUIRE, 8, reached);
        check("late_reference_with_override", reached && !search_seen && bank == 4'b0110,
              $sformatf("state %0d bank %b", state, bank));
        wait_lock(80, cycles);
        check("late_reference_locks", lock, "no lock");

        check("no_unknown_output", !unknown_seen, "an output went unknown after reset");
        check("vctrl_never_floats", !float_seen, "pump off and preset open outside HOLD");
        $display("DONE failures=%0d", failures);
        $finish;
    end

    initial begin
        #1_000_000_000;
        $display("CHECK finished_in_time FAIL simulation ran past 1 ms");
        $finish;
    end

endmodule
