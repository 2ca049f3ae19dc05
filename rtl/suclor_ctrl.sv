// Supervisor for the Suclor PLL. It is clocked from the oscillator, so it keeps running
// when the reference fails. clk_fb samples ref4 and the lockdet flags on its falling edge,
// and the sequencer on clk_log (clk_fb divided by 4) steps through reset, band search,
// acquisition, lock and holdover. In holdover the pump is tristated and the band is kept,
// so the loop relocks without a new search when the reference returns.
//
// The binary band search, the ACQUIRE time-out and the cal_fail rules are not in this
// version. Without bank_ovr_en the sequencer waits in SEARCH with the pump off and the
// preset on, and cal_fail is held low.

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
    //   state  name     pump_en  preset
    //   0      RESET    0        1
    //   1      SEARCH   0        1
    //   2      ACQUIRE  1        0
    //   3      LOCKED   1        0
    //   4      HOLD     0        0, or 1 when the loss began in RESET or SEARCH
    typedef enum logic [2:0] {
        RESET   = 3'd0,
        SEARCH  = 3'd1,
        ACQUIRE = 3'd2,
        LOCKED  = 3'd3,
        HOLD    = 3'd4
    } state_t;

    localparam logic [3:0] SEARCH_START = 4'b1000;
    localparam logic [6:0] LOCK_CYCLES = 7'd64;
    localparam logic [2:0] RETURN_CYCLES = 3'd4;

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

    assign ref4_edge   = ref4_sync[1] & ~ref4_sync[2];
    assign window_flag = late_sync[1] | early_sync[1];

    // Per-cycle history and loss counter, clk_fb domain
    //
    // Each history holds the last four clk_fb cycles. clk_log is clk_fb divided by 4 and
    // rises a divider delay after a clk_fb rising edge, so exactly four falling edges lie
    // between two clk_log edges and each is read in exactly one clk_log cycle. The
    // histories change only on falling edges, about 2 ns from any clk_log edge, so the
    // crossing is a timed half-cycle path between related clocks and takes no
    // synchroniser. Timing must therefore know clk_log as a clock generated from clk_fb.
    logic [3:0] edge_history;
    logic [3:0] flag_history;
    logic [3:0] edge_gap;
    logic       ref_missing;

    always_ff @(negedge clk_fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            edge_history <= '0;
            flag_history <= '0;
            edge_gap     <= '0;
        end else begin
            edge_history <= {edge_history[2:0], ref4_edge};
            flag_history <= {flag_history[2:0], window_flag};
            if (ref4_edge)
                edge_gap <= '0;
            else if (!edge_gap[3])
                edge_gap <= edge_gap + 4'd1;
        end

    // edge_gap stops at 8, so its MSB is set after 8 clk_fb cycles with no ref4 edge
    assign ref_missing = edge_gap[3];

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

    // Window decision for the clk_log cycle that just ended
    logic saw_edge;
    logic one_edge;
    logic in_window;

    assign saw_edge  = |edge_history;
    assign one_edge  = saw_edge && ((edge_history & (edge_history - 4'd1)) == 4'd0);
    assign in_window = one_edge && !(|flag_history);

    // Sequencer
    state_t     current;
    state_t     next;
    logic       restart_search;
    logic       restart_next;
    logic [6:0] inwin_count;
    logic [6:0] inwin_next;
    logic [2:0] return_count;
    logic [2:0] return_next;
    logic       ref_back;
    logic       preset_request;

    always_comb begin
        if (!saw_edge)
            return_next = '0;
        else if (return_count == RETURN_CYCLES)
            return_next = return_count;
        else
            return_next = return_count + 3'd1;
    end

    assign ref_back = return_next == RETURN_CYCLES;

    always_comb begin
        next         = current;
        restart_next = restart_search;
        inwin_next   = '0;

        case (current)
            RESET, SEARCH:
                if (ref_missing) begin
                    next         = HOLD;
                    restart_next = 1'b1;
                end else if (current == RESET && ref_back) begin
                    if (override)
                        next = ACQUIRE;
                    else
                        next = SEARCH;
                end

            ACQUIRE:
                if (ref_missing) begin
                    next = HOLD;
                end else if (in_window) begin
                    inwin_next = inwin_count + 7'd1;
                    if (inwin_next == LOCK_CYCLES)
                        next = LOCKED;
                end

            LOCKED:
                if (ref_missing) begin
                    next = HOLD;
                end else if (in_window) begin
                    inwin_next = inwin_count;
                end else begin
                    next = ACQUIRE;
                end

            HOLD:
                if (ref_back) begin
                    restart_next = 1'b0;
                    if (!restart_search || override)
                        next = ACQUIRE;
                    else
                        next = SEARCH;
                end

            default: begin
                next         = RESET;
                restart_next = 1'b0;
            end
        endcase
    end

    always_ff @(posedge clk_log or negedge log_rst_n)
        if (!log_rst_n) begin
            current        <= RESET;
            restart_search <= 1'b0;
            inwin_count    <= '0;
            return_count   <= '0;
            bank           <= SEARCH_START;
            pump_en        <= 1'b0;
            preset_request <= 1'b1;
            lock           <= 1'b0;
            gate           <= 1'b0;
            ref_lost       <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            current        <= next;
            restart_search <= restart_next;
            inwin_count    <= inwin_next;
            return_count   <= return_next;
            bank           <= override ? bank_ovr_sync : SEARCH_START;
            pump_en        <= next == ACQUIRE || next == LOCKED;
            preset_request <= next == RESET || next == SEARCH || (next == HOLD && restart_next);
            lock           <= next == LOCKED;
            gate           <= next == LOCKED && output_enable;
            ref_lost       <= next == HOLD;
            cal_fail       <= 1'b0;
        end

    assign state = current;

    // Preset release, back in the clk_fb domain
    //
    // The pump is enabled on the clk_log edge that enters ACQUIRE and the preset switch
    // opens on the next clk_fb falling edge, about 2 ns later. Vctrl is never left
    // floating, and the pump works against the preset switch for half a reference period.
    always_ff @(negedge clk_fb or negedge fb_rst_n)
        if (!fb_rst_n) preset <= 1'b1;
        else           preset <= preset_request;

endmodule
