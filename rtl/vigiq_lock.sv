`timescale 1ns / 1ps

// Lock detector for the closed loop. fb is counted over back-to-back windows of 2048
// reference cycles; lock needs a window within one count and no late flag for 256 cycles.
// Once locked, late in 4 of the last 16 cycles or a window off by two reports a loss of
// lock, and eight windows without lock report that the loop does not pull in.
module vigiq_lock (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        late,
    output logic        locked,
    output logic        lost,
    output logic        timeout,
    output logic [15:0] last_count,
    output logic        count_start,
    input  logic        count_done,
    input  logic        count_dead,
    input  logic [15:0] count
);

    localparam logic [15:0] WINDOW = 16'd2048;
    localparam int QUIET_CYCLES = 256;
    localparam int LATE_COUNT = 4;
    localparam int WINDOWS_MAX = 8;

    logic [15:0] history;
    logic [4:0]  late_count;
    logic [8:0]  quiet;
    logic [3:0]  windows;
    logic        counting;
    logic [15:0] error;

    assign error = (count >= WINDOW) ? count - WINDOW : WINDOW - count;

    always_comb begin
        late_count = '0;
        for (int i = 0; i < 16; i++)
            late_count = late_count + 5'(history[i]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            quiet       <= '0;
            windows     <= '0;
            counting    <= 1'b0;
            locked      <= 1'b0;
            lost        <= 1'b0;
            timeout     <= 1'b0;
            last_count  <= '0;
            count_start <= 1'b0;
        end else if (!enable) begin
            history     <= '0;
            quiet       <= '0;
            windows     <= '0;
            counting    <= 1'b0;
            locked      <= 1'b0;
            lost        <= 1'b0;
            timeout     <= 1'b0;
            count_start <= 1'b0;
        end else begin
            lost        <= 1'b0;
            timeout     <= 1'b0;
            count_start <= 1'b0;
            history     <= {history[14:0], late};

            if (late)
                quiet <= '0;
            else if (quiet != 9'(QUIET_CYCLES))
                quiet <= quiet + 9'd1;

            if (!counting) begin
                count_start <= 1'b1;
                counting    <= 1'b1;
            end else if (count_done) begin
                counting   <= 1'b0;
                last_count <= count;
                if (locked) begin
                    if (count_dead || error >= 16'd2) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                end else if (!count_dead && error <= 16'd1 && quiet == 9'(QUIET_CYCLES)) begin
                    locked  <= 1'b1;
                    windows <= '0;
                end else if (windows == 4'(WINDOWS_MAX - 1)) begin
                    windows <= '0;
                    timeout <= 1'b1;
                end else begin
                    windows <= windows + 4'd1;
                end
            end

            if (locked && late_count >= 5'(LATE_COUNT)) begin
                locked <= 1'b0;
                lost   <= 1'b1;
            end
        end
    end

endmodule
