`timescale 1ps / 1ps

// Reset test of suclor_ctrl; lists every output bit that is ever X or Z once rst_n has been low
module reset_tb;

    localparam int FB_PERIOD = 4000;

    logic       clk_fb = 1'b0;
    logic       clk_log = 1'b0;
    logic       ref4 = 1'b0;
    logic       late = 1'b0;
    logic       early = 1'b0;
    logic       rst_n;
    logic       oe = 1'b1;
    logic       mode = 1'b0;
    logic       bank_ovr_en = 1'b0;
    logic [3:0] bank_ovr = 4'b1000;
    wire  [3:0] bank;
    wire        pump_en, pump_clip, preset, gate, mode_sel, lock, ref_lost, cal_fail;
    wire  [2:0] state;

    suclor_ctrl dut (.*);

    // Output bits, each with its port and index
    localparam int BITS = 17;
    wire   [BITS-1:0] outputs = {bank, pump_en, pump_clip, preset, gate, mode_sel, lock, ref_lost, cal_fail, state};
    string port_name[BITS];
    int    port_bit[BITS];
    bit    unknown[BITS];
    bit    watching = 1'b0;

    initial begin
        for (int index = 0; index < 3; index++) begin
            port_name[index] = "state";
            port_bit[index] = index;
        end
        port_name[3] = "cal_fail";
        port_name[4] = "ref_lost";
        port_name[5] = "lock";
        port_name[6] = "mode_sel";
        port_name[7] = "gate";
        port_name[8] = "preset";
        port_name[9] = "pump_clip";
        port_name[10] = "pump_en";
        for (int index = 3; index < 11; index++) port_bit[index] = 0;
        for (int index = 11; index < BITS; index++) begin
            port_name[index] = "bank";
            port_bit[index] = index - 11;
        end
    end

    task automatic sample();
        for (int index = 0; index < BITS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
    endtask

    always @(outputs or clk_fb or clk_log)
        if (watching) sample();

    // Clocks, started and stopped by the sequence
    //
    // clk_log is clk_fb divided by 4, 150 ps behind a clk_fb rising edge. ref4 runs on its
    // own, 16.4 ns a period, so that its edges walk across the clk_fb samples.
    bit clocks_on = 1'b0;
    int fb_phase = 0;

    always begin
        wait (clocks_on);
        clk_fb = 1'b1;
        #(FB_PERIOD / 2);
        clk_fb = 1'b0;
        #(FB_PERIOD / 2);
    end

    always @(posedge clk_fb) begin
        if (fb_phase == 0) clk_log <= #150 1'b1;
        if (fb_phase == 2) clk_log <= #150 1'b0;
        fb_phase <= (fb_phase + 1) % 4;
    end

    initial begin
        #2300;
        forever begin
            ref4 = ~ref4;
            #8200;
        end
    end

    // Sequence
    int count = 0;

    initial begin
        // rst_n comes up unknown, then is driven low with both clocks stopped
        #1000 rst_n = 1'b0;
        #1000 watching = 1'b1;
        #200000;

        // Clocks start under reset
        clocks_on = 1'b1;
        #400000;

        // Release, through RESET and into SEARCH
        rst_n = 1'b1;
        #2000000;

        // Reset in mid-run, then the clocks stop under it
        @(posedge clk_fb);
        #700 rst_n = 1'b0;
        #100000;
        clocks_on = 1'b0;
        #300000;

        // Released again with the clocks stopped, then started
        rst_n = 1'b1;
        #100000;
        clocks_on = 1'b1;
        #1000000;

        for (int index = 0; index < BITS; index++)
            if (unknown[index]) begin
                $display("UNKNOWN %s[%0d]", port_name[index], port_bit[index]);
                count++;
            end
        $display("RESET_DONE unknowns=%0d", count);
        $finish;
    end

endmodule
