`timescale 1ps / 1ps

// Self-checking sequences for suclor_ctrl; each check prints one CHECK line
module ctrl_tb;

    localparam logic [2:0] RESET = 3'd0, SEARCH = 3'd1, ACQUIRE = 3'd2, LOCKED = 3'd3, HOLD = 3'd4;
    localparam int FB_PERIOD = 4000;
    localparam int REF4_PERIOD = 16000;

    logic       clk_fb = 1'b0;
    logic       clk_log = 1'b0;
    logic       ref4_base = 1'b0;
    logic       ref4_notch = 1'b0;
    logic       ref4_extra = 1'b0;
    logic       ref4;
    logic       late = 1'b0;
    logic       early = 1'b0;
    logic       rst_n = 1'b1;
    logic       oe = 1'b1;
    logic       mode = 1'b0;
    logic       bank_ovr_en = 1'b1;
    logic [3:0] bank_ovr = 4'b1000;
    wire  [3:0] bank;
    wire        pump_en, preset, gate, mode_sel, lock, ref_lost, cal_fail;
    wire  [2:0] state;

    suclor_ctrl dut (.*);

    assign ref4 = (ref4_base & ~ref4_notch) | ref4_extra;

    // Clocks
    //
    // clk_log is clk_fb divided by 4 and rises 150 ps after a clk_fb rising edge, as it
    // does behind the TSPC divider. Both clocks start at 20 ns, after the first reset.
    int fb_phase = 0;

    initial begin
        #20000;
        forever begin
            clk_fb = 1'b1;
            #(FB_PERIOD / 2);
            clk_fb = 1'b0;
            #(FB_PERIOD / 2);
        end
    end

    always @(posedge clk_fb) begin
        if (fb_phase == 0) clk_log <= #150 1'b1;
        if (fb_phase == 2) clk_log <= #150 1'b0;
        fb_phase <= (fb_phase + 1) % 4;
    end

    // Reference divided by 4
    //
    // Rising edges come 300 ps after clk_fb rising edges while ref_period is 16 ns, so
    // every clk_fb falling edge lies at least 1.7 ns from a ref4 edge.
    logic ref_on = 1'b1;
    int   ref_period = REF4_PERIOD;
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
            #(ref_period - ref_period / 2);
        end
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
    endtask

    task automatic wait_lock(input int max_cycles, output int cycles);
        cycles = 0;
        while (!lock && cycles < max_cycles) begin
            @(negedge clk_log);
            cycles++;
        end
    endtask

    task automatic pulse_flag(input bit use_late);
        @(posedge clk_fb);
        #500;
        if (use_late) late = 1'b1;
        else          early = 1'b1;
        #3000;
        late  = 1'b0;
        early = 1'b0;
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

    assign outputs = {bank, pump_en, preset, gate, mode_sel, lock, ref_lost, cal_fail, state};

    always @(clk_fb or clk_log or outputs)
        if (reset_seen && ^outputs === 1'bx) unknown_seen = 1'b1;

    always @(negedge clk_fb)
        if (reset_seen && rst_n && !pump_en && !preset && !ref_lost) float_seen = 1'b1;

    always @(negedge clk_log) begin
        if (state == SEARCH) search_seen = 1'b1;
        if (preset) preset_seen = 1'b1;
    end

    always @(posedge dut.ref_missing) missing_at = $time;
    always @(posedge pump_en) pump_on_at = $time;
    always @(negedge preset) preset_off_at = $time;

    // Sequences
    bit   reached;
    int   cycles;
    int   previous_count;
    bit   steps_ok;
    time  loss_seen_at;
    time  return_started_at;
    logic [3:0] bank_before;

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

        // A late flag in LOCKED drops lock and closes the gate
        repeat (4) @(negedge clk_log);
        pulse_flag(1'b1);
        wait_state(ACQUIRE, 4, reached);
        check("late_flag_drops_lock", reached && !lock && !gate && dut.inwin_count == 0,
              $sformatf("state %0d lock %b gate %b", state, lock, gate));

        // An early flag in ACQUIRE restarts the count
        repeat (30) @(negedge clk_log);
        pulse_flag(1'b0);
        repeat (4) @(negedge clk_log);
        check("early_flag_clears_count", state == ACQUIRE && dut.inwin_count < 4,
              $sformatf("count %0d", dut.inwin_count));
        wait_lock(80, cycles);
        check("relock_after_flag", lock && cycles >= 58, $sformatf("lock after %0d cycles", cycles));

        // Two ref4 edges in one clk_log cycle
        //
        // A notch over the second high sample and a pulse over the first low sample make
        // the synchroniser read high, low, high, low. Whatever the clk_log phase, one
        // cycle then holds two edges and none holds zero.
        repeat (4) @(negedge clk_log);
        @(posedge ref4_base);
        #4700 ref4_notch = 1'b1;
        #3000 ref4_notch = 1'b0;
        #1000 ref4_extra = 1'b1;
        #3000 ref4_extra = 1'b0;
        wait_state(ACQUIRE, 4, reached);
        check("double_edge_drops_lock", reached && !lock, $sformatf("state %0d", state));

        // Reference 3 % slow: edges slip out of the window every 32 cycles
        ref_period = 16500;
        cycles = 0;
        reached = 1'b0;
        while (cycles < 300) begin
            @(negedge clk_log);
            cycles++;
            if (lock || ref_lost) reached = 1'b1;
        end
        check("no_lock_with_slow_reference", !reached, "lock or ref_lost rose");
        ref_period = REF4_PERIOD;
        wait_lock(120, cycles);
        check("lock_after_frequency_step", lock, "no lock");

        // Loss of reference in LOCKED
        bank_before = bank;
        @(posedge ref4_base);
        ref_on = 1'b0;
        wait_state(HOLD, 20, reached);
        loss_seen_at = $time;
        check("loss_enters_hold",
              reached && ref_lost && !pump_en && !preset && !gate && !lock && bank == bank_before,
              $sformatf("state %0d outputs %b", state, outputs));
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

        // Reset in mid-run, then no override: wait in SEARCH
        @(posedge clk_fb);
        #700 rst_n = 1'b0;
        #10;
        check("async_reset_assert", state == RESET && !pump_en && preset && !lock && !gate,
              $sformatf("outputs %b", outputs));
        bank_ovr_en = 1'b0;
        bank_ovr = 4'b0110;
        #40000 rst_n = 1'b1;
        wait_state(SEARCH, 40, reached);
        repeat (100) @(negedge clk_log);
        check("search_waits_with_pump_off",
              reached && state == SEARCH && !pump_en && preset && !cal_fail && bank == 4'b1000,
              $sformatf("state %0d outputs %b", state, outputs));

        // Loss during SEARCH restarts the search
        ref_on = 1'b0;
        wait_state(HOLD, 20, reached);
        check("search_loss_holds_preset", reached && ref_lost && preset && !pump_en,
              $sformatf("state %0d outputs %b", state, outputs));
        repeat (125) @(negedge clk_log);
        ref_on = 1'b1;
        wait_state(SEARCH, 8, reached);
        check("search_loss_returns_to_search", reached && !ref_lost && preset,
              $sformatf("state %0d", state));

        // Reference missing at reset, override set
        rst_n = 1'b0;
        ref_on = 1'b0;
        bank_ovr_en = 1'b1;
        #40000 rst_n = 1'b1;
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
        #100_000_000;
        $display("CHECK finished_in_time FAIL simulation ran past 100 us");
        $finish;
    end

endmodule
