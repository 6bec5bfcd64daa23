`timescale 1ns / 1ps

// Reset test: every output bit of vigiq_ctrl is sampled on each falling reference edge from the
// first reset on, and each sample that is x or z counts. The chip flags are x during the first
// reset, since the analog side is not up yet. A second reset lands mid-sequence between clock
// edges with fb running, a third with fb stopped.
module vigiq_reset_tb;

    logic       ref_clk = 1'b0;
    logic       fb = 1'b0;
    logic       fb_run = 1'b1;
    logic       rst_n = 1'b0;
    logic       late, low, high, q_leads;
    logic [3:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic [7:0] rdata;
    logic [3:0] band;
    logic [4:0] trim;
    logic [1:0] cal_sel;
    logic       swap, en_bias, en_osc, en_rot, en_pump, en_mon, cal_hold, div_rst, locked, cal_fail;

    integer     unknowns = 0;
    integer     samples = 0;
    logic       checking = 1'b0;
    logic [33:0] outputs;

    vigiq_ctrl u_ctrl (.*);

    always #4 ref_clk = ~ref_clk;
    always #4.05 if (fb_run) fb = ~fb;

    assign outputs = {rdata, band, trim, cal_sel, swap, en_bias, en_osc, en_rot, en_pump, en_mon, cal_hold,
                      div_rst, locked, cal_fail};

    always @(negedge ref_clk) begin
        if (checking) begin
            samples = samples + 1;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknowns = unknowns + 1;
        end
    end

    initial begin
        {late, low, high, q_leads} = 4'bxxxx;
        {addr, wdata, we} = 'x;
        #1 checking = 1'b1;
        repeat (10) @(posedge ref_clk);
        {late, low, high, q_leads} = 4'b0000;
        addr = 4'h3;
        wdata = 8'h00;
        we = 1'b0;
        #2 rst_n = 1'b1;

        repeat (3000) @(posedge ref_clk);
        #3.3 rst_n = 1'b0;
        repeat (5) @(posedge ref_clk);
        #1.7 rst_n = 1'b1;

        repeat (1500) @(posedge ref_clk);
        fb_run = 1'b0;
        #2.9 rst_n = 1'b0;
        repeat (5) @(posedge ref_clk);
        #2.1 rst_n = 1'b1;
        repeat (500) @(posedge ref_clk);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
