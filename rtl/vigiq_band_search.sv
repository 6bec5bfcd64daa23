`timescale 1ns / 1ps

// Band search at the middle tap. Codes 0 and 15 are counted first to see that the
// oscillator follows the code, then four steps of successive approximation keep the highest
// code whose 1024-cycle count still reaches 1024, and the code and its neighbour on the
// target's side are counted again and the nearer kept. A recentre starts at that last
// check, from a code one step off the locked band. A manual band is only measured, for
// the residual that picks the calibration taps.
module vigiq_band_search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic              recentre,
    input  logic              measure_only,
    input  logic [3:0]        start_code,
    output logic              done,
    output logic              fail,
    output logic [1:0]        cause,
    output logic [3:0]        code,
    output logic signed [8:0] residual,
    output logic [7:0]        span,
    output logic              count_start,
    input  logic              count_done,
    input  logic              count_dead,
    input  logic [15:0]       count
);

    localparam int SETTLE_CYCLES = 16;
    localparam logic [15:0] TARGET = 16'd1024;
    localparam logic [15:0] SPAN_MIN = 16'd64;
    localparam logic [15:0] ERROR_MAX = 16'd16;

    localparam logic [1:0] CAUSE_DEAD = 2'd1;
    localparam logic [1:0] CAUSE_FROZEN = 2'd2;
    localparam logic [1:0] CAUSE_RANGE = 2'd3;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT
    } state_t;

    typedef enum logic [2:0] {
        FASTEST,
        SLOWEST,
        SAR3,
        SAR2,
        SAR1,
        SAR0,
        HERE,
        THERE
    } step_t;

    state_t      state;
    step_t       step;
    logic [3:0]  timer;
    logic [3:0]  best;
    logic [15:0] fastest;
    logic [3:0]  keep;

    function automatic logic [15:0] distance(input logic [15:0] value);
        distance = (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    function automatic logic signed [8:0] clip_residual(input logic [15:0] value);
        if (value >= TARGET + 16'd255)
            clip_residual = 9'sd255;
        else if (value <= TARGET - 16'd255)
            clip_residual = -9'sd255;
        else
            clip_residual = 9'(value - TARGET);
    endfunction

    // count figures
    // Registered on every cycle, a cycle after the count and together with count_done, so that
    // no subtraction of the count lies in series with the decisions below.
    logic              count_above;
    logic [15:0]       count_distance;
    logic signed [8:0] count_residual;
    logic [7:0]        count_span;
    logic              count_frozen;
    logic [15:0]       here_distance;
    logic signed [8:0] here_residual;
    logic              closer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_above    <= 1'b0;
            count_distance <= '0;
            count_residual <= '0;
            count_span     <= '0;
            count_frozen   <= 1'b0;
        end else begin
            count_above    <= count >= TARGET;
            count_distance <= distance(count);
            count_residual <= clip_residual(count);
            count_span     <= (fastest <= count) ? 8'd0
                            : (fastest - count > 16'd255) ? 8'd255 : 8'(fastest - count);
            count_frozen   <= {1'b0, fastest} < {1'b0, count} + {1'b0, SPAN_MIN};
        end
    end

    // trial code kept by the approximation step now being counted
    always_comb begin
        keep = best;
        if (count_above)
            keep = code;
    end

    // which of this code and its neighbour ends the search
    assign closer = count_distance < here_distance;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            step        <= FASTEST;
            timer       <= '0;
            best        <= '0;
            code        <= '0;
            fastest     <= '0;
            here_distance <= '0;
            here_residual <= '0;
            residual    <= '0;
            span        <= '0;
            cause       <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            count_start <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        fail  <= 1'b0;
                        cause <= '0;
                        timer <= 4'(SETTLE_CYCLES - 1);
                        state <= SETTLE;
                        if (recentre || measure_only) begin
                            step <= HERE;
                            best <= start_code;
                            code <= start_code;
                        end else begin
                            step <= FASTEST;
                            best <= 4'd0;
                            code <= 4'd0;
                        end
                    end
                end

                SETTLE: begin
                    if (timer == '0) begin
                        count_start <= 1'b1;
                        state       <= COUNT;
                    end else begin
                        timer <= timer - 4'd1;
                    end
                end

                COUNT: begin
                    if (count_done) begin
                        timer <= 4'(SETTLE_CYCLES - 1);
                        state <= SETTLE;
                        if (count_dead) begin
                            fail  <= 1'b1;
                            cause <= CAUSE_DEAD;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            case (step)
                                FASTEST: begin
                                    fastest <= count;
                                    code    <= 4'd15;
                                    step    <= SLOWEST;
                                end

                                SLOWEST: begin
                                    span <= count_span;
                                    if (count_frozen) begin
                                        fail  <= 1'b1;
                                        cause <= CAUSE_FROZEN;
                                        done  <= 1'b1;
                                        state <= IDLE;
                                    end else begin
                                        best <= 4'd0;
                                        code <= 4'b1000;
                                        step <= SAR3;
                                    end
                                end

                                SAR3: begin
                                    best <= keep;
                                    code <= keep | 4'b0100;
                                    step <= SAR2;
                                end

                                SAR2: begin
                                    best <= keep;
                                    code <= keep | 4'b0010;
                                    step <= SAR1;
                                end

                                SAR1: begin
                                    best <= keep;
                                    code <= keep | 4'b0001;
                                    step <= SAR0;
                                end

                                SAR0: begin
                                    best <= keep;
                                    code <= keep;
                                    step <= HERE;
                                end

                                HERE: begin
                                    here_distance <= count_distance;
                                    here_residual <= count_residual;
                                    if (measure_only) begin
                                        residual <= count_residual;
                                        done     <= 1'b1;
                                        state    <= IDLE;
                                    end else if (count_above && code != 4'd15) begin
                                        code <= code + 4'd1;
                                        step <= THERE;
                                    end else if (!count_above && code != 4'd0) begin
                                        code <= code - 4'd1;
                                        step <= THERE;
                                    end else begin
                                        residual <= count_residual;
                                        done     <= 1'b1;
                                        state    <= IDLE;
                                        if (count_distance > ERROR_MAX) begin
                                            fail  <= 1'b1;
                                            cause <= CAUSE_RANGE;
                                        end
                                    end
                                end

                                THERE: begin
                                    if (!closer)
                                        code <= best;
                                    residual <= closer ? count_residual : here_residual;
                                    done     <= 1'b1;
                                    state    <= IDLE;
                                    if ((closer ? count_distance : here_distance) > ERROR_MAX) begin
                                        fail  <= 1'b1;
                                        cause <= CAUSE_RANGE;
                                    end
                                end

                                default: step <= FASTEST;
                            endcase
                        end
                    end
                end

                default: state <= IDLE;
            endcase

            if (abort) begin
                done  <= 1'b0;
                state <= IDLE;
            end
        end
    end

endmodule
