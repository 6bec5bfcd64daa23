`timescale 1ns / 1ps

// Register block, 16 x 8 bit on a synchronous bus with one cycle of read latency
module vigiq_regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        addr,
    input  logic [7:0]        wdata,
    input  logic              we,
    output logic [7:0]        rdata,

    output logic              run,
    output logic              restart,
    output logic              recalibrate,
    output logic              manual_band_en,
    output logic [3:0]        manual_band,
    output logic              manual_trim_en,
    output logic [4:0]        manual_trim,
    output logic [7:0]        enable_settle,
    output logic [7:0]        tap_settle,

    input  logic              locked,
    input  logic              cal_fail,
    input  logic              swap,
    input  logic [2:0]        fail_cause,
    input  logic [3:0]        band,
    input  logic [4:0]        trim,
    input  logic signed [8:0] residual,
    input  logic [7:0]        span,
    input  logic [15:0]       delta,
    input  logic [15:0]       lock_count,
    input  logic [3:0]        state_code,
    input  logic [1:0]        attempts,
    input  logic [3:0]        recalibrations
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] MANUAL_BAND = 4'h1;
    localparam logic [3:0] MANUAL_TRIM = 4'h2;
    localparam logic [3:0] STATUS = 4'h3;
    localparam logic [3:0] BAND = 4'h4;
    localparam logic [3:0] TRIM = 4'h5;
    localparam logic [3:0] ENABLE_SETTLE = 4'h6;
    localparam logic [3:0] TAP_SETTLE = 4'h7;
    localparam logic [3:0] RESIDUAL = 4'h8;
    localparam logic [3:0] SPAN = 4'h9;
    localparam logic [3:0] DELTA_LOW = 4'ha;
    localparam logic [3:0] DELTA_HIGH = 4'hb;
    localparam logic [3:0] LOCK_LOW = 4'hc;
    localparam logic [3:0] LOCK_HIGH = 4'hd;
    localparam logic [3:0] SEQUENCE = 4'he;
    localparam logic [3:0] RECALIBRATIONS = 4'hf;

    logic signed [7:0] residual_byte;

    assign residual_byte = (residual > 9'sd127) ? 8'sd127 : (residual < -9'sd128) ? -8'sd128 : 8'(residual);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run            <= 1'b1;
            restart        <= 1'b0;
            recalibrate    <= 1'b0;
            manual_band_en <= 1'b0;
            manual_trim_en <= 1'b0;
            manual_band    <= 4'd8;
            manual_trim    <= 5'd16;
            enable_settle  <= 8'd64;
            tap_settle     <= 8'd112;
        end else begin
            restart     <= 1'b0;
            recalibrate <= 1'b0;
            if (we) begin
                case (addr)
                    CONTROL: begin
                        run            <= wdata[0];
                        manual_band_en <= wdata[1];
                        manual_trim_en <= wdata[2];
                        restart        <= wdata[3];
                        recalibrate    <= wdata[4];
                    end
                    MANUAL_BAND:   manual_band   <= wdata[3:0];
                    MANUAL_TRIM:   manual_trim   <= wdata[4:0];
                    ENABLE_SETTLE: enable_settle <= wdata;
                    TAP_SETTLE:    tap_settle    <= wdata;
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CONTROL:        rdata <= {5'd0, manual_trim_en, manual_band_en, run};
                MANUAL_BAND:    rdata <= {4'd0, manual_band};
                MANUAL_TRIM:    rdata <= {3'd0, manual_trim};
                STATUS:         rdata <= {fail_cause, 2'd0, swap, cal_fail, locked};
                BAND:           rdata <= {4'd0, band};
                TRIM:           rdata <= {3'd0, trim};
                ENABLE_SETTLE:  rdata <= enable_settle;
                TAP_SETTLE:     rdata <= tap_settle;
                RESIDUAL:       rdata <= residual_byte;
                SPAN:           rdata <= span;
                DELTA_LOW:      rdata <= delta[7:0];
                DELTA_HIGH:     rdata <= delta[15:8];
                LOCK_LOW:       rdata <= lock_count[7:0];
                LOCK_HIGH:      rdata <= lock_count[15:8];
                SEQUENCE:       rdata <= {2'd0, attempts, state_code};
                RECALIBRATIONS: rdata <= {4'd0, recalibrations};
                default:        rdata <= '0;
            endcase
        end
    end

endmodule
