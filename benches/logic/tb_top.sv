`timescale 1ns / 1ps

// Logic bench wrapper: chip flags in and controls out as single vectors, one access a cycle
module vigiq_tb_top (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic [3:0]  flags,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,
    output logic [20:0] controls
);

    logic [3:0] band;
    logic [4:0] trim;
    logic [1:0] cal_sel;
    logic       swap, en_bias, en_osc, en_rot, en_pump, en_mon, cal_hold, div_rst, locked, cal_fail;

    vigiq_ctrl u_ctrl (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .fb      (fb),
        .late    (flags[3]),
        .low     (flags[2]),
        .high    (flags[1]),
        .q_leads (flags[0]),
        .addr    (addr),
        .wdata   (wdata),
        .we      (we),
        .rdata   (rdata),
        .band    (band),
        .trim    (trim),
        .swap    (swap),
        .en_bias (en_bias),
        .en_osc  (en_osc),
        .en_rot  (en_rot),
        .en_pump (en_pump),
        .en_mon  (en_mon),
        .cal_hold(cal_hold),
        .cal_sel (cal_sel),
        .div_rst (div_rst),
        .locked  (locked),
        .cal_fail(cal_fail)
    );

    assign controls = {band, trim, swap, en_bias, en_osc, en_rot, en_pump, en_mon, cal_hold, cal_sel,
                       div_rst, locked, cal_fail};

endmodule
