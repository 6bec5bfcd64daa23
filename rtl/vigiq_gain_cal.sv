`timescale 1ns / 1ps

// Loop-gain calibration. The fb count over 16384 reference cycles is taken at the two
// taps that bracket the lock point (low and mid when band search ended above target, else
// mid and high), each after a settling wait, and the trim follows from their difference
// through the generated table. A dead fb or a difference below 32 counts fails.
module vigiq_gain_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        above,
    input  logic [7:0]  settle,
    output logic        done,
    output logic        fail,
    output logic [1:0]  cal_sel,
    output logic [4:0]  trim,
    output logic [15:0] delta,
    output logic        count_start,
    input  logic        count_done,
    input  logic        count_dead,
    input  logic [15:0] count
);

    localparam logic [1:0] TAP_LOW = 2'b00;
    localparam logic [1:0] TAP_MID = 2'b01;
    localparam logic [1:0] TAP_HIGH = 2'b10;
    localparam logic [15:0] DELTA_MIN = 16'd32;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT
    } state_t;

    state_t      state;
    logic        upper;
    logic [11:0] timer;
    logic [15:0] lower_count;
    logic [4:0]  table_trim;
    logic [15:0] difference;
    logic        rising;
    logic        below_minimum;

    // count figures
    // Registered a cycle after the count, together with count_done, so that the table does not
    // follow the subtraction in one cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference    <= '0;
            rising        <= 1'b0;
            below_minimum <= 1'b0;
        end else begin
            difference    <= count - lower_count;
            rising        <= count > lower_count;
            below_minimum <= {1'b0, count} < {1'b0, lower_count} + {1'b0, DELTA_MIN};
        end
    end

    vigiq_trim_table u_table (
        .delta(difference),
        .trim (table_trim)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            upper       <= 1'b0;
            timer       <= '0;
            lower_count <= '0;
            cal_sel     <= TAP_MID;
            trim        <= 5'd16;
            delta       <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            count_start <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        fail    <= 1'b0;
                        upper   <= 1'b0;
                        cal_sel <= above ? TAP_LOW : TAP_MID;
                        timer   <= {settle, 4'b0000};
                        state   <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (timer == '0) begin
                        count_start <= 1'b1;
                        state       <= COUNT;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end

                COUNT: begin
                    if (count_done) begin
                        if (count_dead) begin
                            fail  <= 1'b1;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else if (!upper) begin
                            lower_count <= count;
                            upper       <= 1'b1;
                            cal_sel     <= above ? TAP_MID : TAP_HIGH;
                            timer       <= {settle, 4'b0000};
                            state       <= SETTLE;
                        end else begin
                            done  <= 1'b1;
                            state <= IDLE;
                            if (below_minimum) begin
                                fail  <= 1'b1;
                                delta <= rising ? difference : 16'd0;
                            end else begin
                                delta <= difference;
                                trim  <= table_trim;
                            end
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
