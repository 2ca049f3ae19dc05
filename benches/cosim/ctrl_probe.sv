`timescale 1ps / 1ps

// suclor_ctrl with a VCD of its registers, for the cosim smoke run and the loop bench
module suclor_ctrl_probe (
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

    suclor_ctrl core (.*);

    initial begin
        $dumpfile("ctrl_probe.vcd");
        $dumpvars(1, core);
    end

    // ngspice may leave without closing the simulation, so flush every cycle
    always @(posedge clk_log) $dumpflush;

`ifdef ACQUIRE_AT_PS
    // Loop bench start: the whole loop costs seconds a nanosecond, so the bench skips the reset
    // synchronisers and RESET's wait for four returning ref4 cycles. At ACQUIRE_AT_PS both reset
    // synchronisers read released and the sequencer reads ACQUIRE, and from there the logic runs
    // on its own: pump_en rises on the next clk_log edge and preset opens a clk_fb fall later.
    // The bank reads SEARCH_START until the override has passed its synchroniser, so the bench's
    // preset band must be SEARCH_START to start without a band change.
    initial begin
        #(`ACQUIRE_AT_PS);
        force core.fb_reset_sync = 2'b11;
        force core.log_reset_sync = 2'b11;
        force core.current = core.ACQUIRE;
        #1;
        release core.fb_reset_sync;
        release core.log_reset_sync;
        release core.current;
    end
`endif

`ifdef LOCK_LOAD_AT_PS
    // The run is too short for 64 in-window cycles, so at LOCK_LOAD_AT_PS the bench loads the
    // count with 63. The logic then takes LOCKED, and opens the gate, only if the next clk_log
    // cycle is in-window by its own rule; an out-of-window cycle clears the count as usual.
    initial begin
        #(`LOCK_LOAD_AT_PS);
        force core.inwin_count = 7'd63;
        #1;
        release core.inwin_count;
    end
`endif

`ifdef BANK_HELD
    // The bank reads SEARCH_START until the override is through its synchroniser, a few clk_log
    // cycles into the logic's run. Runs that start from another band hold the bank output at
    // BANK_HELD from reset on, which is the value the override would bring.
    initial force core.bank = `BANK_HELD;
`endif

`ifdef LOCKED_AT_PS
    // Ten-cycle runs started in lock. Until LOCKED_AT_PS the preset is held open and the pump is
    // off under reset, so Vctrl keeps its lock value from the starting point. At LOCKED_AT_PS the
    // reset synchronisers read released and the sequencer reads LOCKED. pump_en rises on the next
    // clk_log edge, and the preset is let go after that edge, when preset_request is already low.
    initial begin
        force core.preset = 1'b0;
        #(`LOCKED_AT_PS);
        force core.fb_reset_sync = 2'b11;
        force core.log_reset_sync = 2'b11;
        force core.current = core.LOCKED;
        #1;
        release core.fb_reset_sync;
        release core.log_reset_sync;
        release core.current;
        @(posedge clk_log);
        #1;
        release core.preset;
    end
`endif

endmodule
