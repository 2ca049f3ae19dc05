`timescale 1ps / 1ps

// suclor_ctrl with a VCD of its registers, for the cosim smoke run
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

endmodule
