`timescale 1ns / 1ps

// Start-up and calibration sequence of vigiq. The bias comes up first, then the oscillator,
// and after the enable wait q_leads is read four times and the Q swap set only when all
// reads agree. The divider reset is then released, band search and loop-gain calibration
// run with cal_hold high, and the loop is closed until lock. A lost lock recalibrates, a
// vctrl monitor flag while locked moves the band one step towards the centre first, and
// three failed attempts in a row end in cal_fail.
module vigiq_sequencer (
    input  logic              clk,
    input  logic              rst_n,

    // register controls
    input  logic              run,
    input  logic              restart,
    input  logic              recalibrate,
    input  logic              manual_band_en,
    input  logic [3:0]        manual_band,
    input  logic              manual_trim_en,
    input  logic [4:0]        manual_trim,
    input  logic [7:0]        enable_settle,
    input  logic [7:0]        tap_settle,

    // synchronised chip flags
    input  logic              q_leads,
    input  logic              low,
    input  logic              high,

    // band search
    output logic              band_start,
    output logic              band_recentre,
    output logic              band_measure_only,
    output logic [3:0]        band_start_code,
    output logic              band_abort,
    input  logic              band_done,
    input  logic              band_fail,
    input  logic [1:0]        band_cause,
    input  logic [3:0]        band_code,
    input  logic signed [8:0] band_residual,

    // loop-gain calibration
    output logic              gain_start,
    output logic              gain_above,
    output logic              gain_abort,
    input  logic              gain_done,
    input  logic              gain_fail,
    input  logic [1:0]        gain_cal_sel,
    input  logic [4:0]        gain_trim,

    // lock detector
    output logic              lock_enable,
    input  logic              lock_locked,
    input  logic              lock_lost,
    input  logic              lock_timeout,

    // counter
    output logic              count_abort,
    output logic [14:0]       count_cycles,

    // chip controls
    output logic [3:0]        band,
    output logic [4:0]        trim,
    output logic              swap,
    output logic              en_bias,
    output logic              en_osc,
    output logic              en_rot,
    output logic              en_pump,
    output logic              en_mon,
    output logic              cal_hold,
    output logic [1:0]        cal_sel,
    output logic              div_rst,
    output logic              locked,
    output logic              cal_fail,

    // status
    output logic [3:0]        state_code,
    output logic [2:0]        fail_cause,
    output logic [1:0]        attempts,
    output logic [3:0]        recalibrations
);

    localparam int BIAS_SETTLE = 4096;
    localparam int ROTATION_READS = 4;
    localparam int ROTATION_GAP = 4;
    localparam int ROTATION_ATTEMPTS = 3;
    localparam int DIVIDER_SETTLE = 16;
    localparam int ATTEMPTS = 3;
    localparam int MONITOR_HOLD = 16;

    localparam logic [1:0] TAP_MID = 2'b01;

    localparam logic [2:0] CAUSE_NONE = 3'd0;
    localparam logic [2:0] CAUSE_GAIN = 3'd4;
    localparam logic [2:0] CAUSE_PULL_IN = 3'd5;
    localparam logic [2:0] CAUSE_ROTATION = 3'd6;

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        BIAS    = 4'd1,
        OSC     = 4'd2,
        ROTATE  = 4'd3,
        DIVIDER = 4'd4,
        HOLD    = 4'd5,
        BAND    = 4'd6,
        GAIN    = 4'd7,
        LOCK    = 4'd8,
        FAIL    = 4'd9
    } state_t;

    state_t      state;
    logic [11:0] timer;
    logic [2:0]  reads;
    logic [ROTATION_READS-1:0] samples;
    logic [1:0]  rotation_tries;
    logic        recentre_next;
    logic [3:0]  recentre_code;
    logic [3:0]  low_run;
    logic [3:0]  high_run;
    logic        released;

    assign state_code = state;
    assign band_abort = (state != BAND);
    assign gain_abort = (state != GAIN);
    assign lock_enable = (state == LOCK);
    assign count_abort = (state != BAND) && (state != GAIN) && (state != LOCK);
    assign count_cycles = (state == BAND) ? 15'd1024 : (state == GAIN) ? 15'd16384 : 15'd2048;
    assign band_measure_only = manual_band_en;
    assign band_start_code = manual_band_en ? manual_band : recentre_code;

    // failure bookkeeping shared by band search, gain and pull-in
    function automatic logic last_attempt(input logic [1:0] count);
        last_attempt = (count == 2'(ATTEMPTS - 1));
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            reads          <= '0;
            samples        <= '0;
            rotation_tries <= '0;
            recentre_next  <= 1'b0;
            recentre_code  <= '0;
            low_run        <= '0;
            high_run       <= '0;
            released       <= 1'b0;
            swap           <= 1'b0;
            band_start     <= 1'b0;
            band_recentre  <= 1'b0;
            gain_start     <= 1'b0;
            gain_above     <= 1'b0;
            fail_cause     <= CAUSE_NONE;
            attempts       <= '0;
            recalibrations <= '0;
        end else begin
            band_start <= 1'b0;
            gain_start <= 1'b0;
            if (timer != '0)
                timer <= timer - 12'd1;

            case (state)
                IDLE: begin
                    released       <= 1'b0;
                    swap           <= 1'b0;
                    attempts       <= '0;
                    rotation_tries <= '0;
                    recentre_next  <= 1'b0;
                    if (run && !restart) begin
                        fail_cause <= CAUSE_NONE;
                        timer      <= 12'(BIAS_SETTLE - 1);
                        state      <= BIAS;
                    end
                end

                BIAS: begin
                    if (timer == '0) begin
                        timer <= {4'd0, enable_settle};
                        state <= OSC;
                    end
                end

                // the stack bias settles after the enable edge, and q_leads means nothing before
                OSC: begin
                    if (timer == '0) begin
                        reads <= '0;
                        timer <= 12'(ROTATION_GAP - 1);
                        state <= ROTATE;
                    end
                end

                ROTATE: begin
                    if (timer == '0) begin
                        timer   <= 12'(ROTATION_GAP - 1);
                        reads   <= reads + 3'd1;
                        samples <= {samples[ROTATION_READS-2:0], q_leads};
                        if (reads == 3'(ROTATION_READS - 1)) begin
                            reads <= '0;
                            if (&{samples[ROTATION_READS-2:0], q_leads} || ~|{samples[ROTATION_READS-2:0], q_leads}) begin
                                swap  <= q_leads;
                                timer <= 12'(DIVIDER_SETTLE - 1);
                                state <= DIVIDER;
                            end else if (rotation_tries == 2'(ROTATION_ATTEMPTS - 1)) begin
                                fail_cause <= CAUSE_ROTATION;
                                state      <= FAIL;
                            end else begin
                                rotation_tries <= rotation_tries + 2'd1;
                            end
                        end
                    end
                end

                DIVIDER: begin
                    released <= 1'b1;
                    if (timer == '0) begin
                        timer <= {tap_settle, 4'b0000};
                        state <= HOLD;
                    end
                end

                HOLD: begin
                    if (timer == '0) begin
                        band_start    <= 1'b1;
                        band_recentre <= recentre_next;
                        recentre_next <= 1'b0;
                        state         <= BAND;
                    end
                end

                BAND: begin
                    if (band_done) begin
                        if (band_fail) begin
                            timer <= {tap_settle, 4'b0000};
                            if (last_attempt(attempts)) begin
                                fail_cause <= {1'b0, band_cause};
                                state      <= FAIL;
                            end else begin
                                attempts <= attempts + 2'd1;
                                state    <= HOLD;
                            end
                        end else if (manual_trim_en) begin
                            state <= LOCK;
                        end else begin
                            gain_start <= 1'b1;
                            gain_above <= (band_residual > 9'sd0);
                            state      <= GAIN;
                        end
                    end
                end

                GAIN: begin
                    if (gain_done) begin
                        if (gain_fail) begin
                            timer <= {tap_settle, 4'b0000};
                            if (last_attempt(attempts)) begin
                                fail_cause <= CAUSE_GAIN;
                                state      <= FAIL;
                            end else begin
                                attempts <= attempts + 2'd1;
                                state    <= HOLD;
                            end
                        end else begin
                            state <= LOCK;
                        end
                    end
                end

                LOCK: begin
                    if (lock_locked)
                        attempts <= '0;

                    if (lock_timeout) begin
                        timer <= {tap_settle, 4'b0000};
                        if (last_attempt(attempts)) begin
                            fail_cause <= CAUSE_PULL_IN;
                            state      <= FAIL;
                        end else begin
                            attempts <= attempts + 2'd1;
                            state    <= HOLD;
                        end
                    end else if (lock_lost || recalibrate) begin
                        timer          <= {tap_settle, 4'b0000};
                        recalibrations <= recalibrations + {3'd0, recalibrations != 4'hf};
                        state          <= HOLD;
                    end else if (lock_locked && !manual_band_en
                                 && ((low_run == 4'(MONITOR_HOLD - 1) && band != 4'd15)
                                     || (high_run == 4'(MONITOR_HOLD - 1) && band != 4'd0))) begin
                        // vctrl near the low rail means the band runs fast, so the code goes up.
                        // At an end code there is no band to move to, so the loop stays locked.
                        recentre_next  <= 1'b1;
                        recentre_code  <= (low_run == 4'(MONITOR_HOLD - 1)) ? band + 4'd1 : band - 4'd1;
                        timer          <= {tap_settle, 4'b0000};
                        recalibrations <= recalibrations + {3'd0, recalibrations != 4'hf};
                        state          <= HOLD;
                    end
                end

                FAIL: ;

                default: state <= IDLE;
            endcase

            // monitor flags must persist while locked
            if (state == LOCK && lock_locked && low)
                low_run <= (low_run == 4'(MONITOR_HOLD - 1)) ? low_run : low_run + 4'd1;
            else
                low_run <= '0;
            if (state == LOCK && lock_locked && high)
                high_run <= (high_run == 4'(MONITOR_HOLD - 1)) ? high_run : high_run + 4'd1;
            else
                high_run <= '0;

            if (recalibrate && released && (state == HOLD || state == BAND || state == GAIN || state == FAIL)) begin
                timer         <= {tap_settle, 4'b0000};
                attempts      <= '0;
                recentre_next <= 1'b0;
                fail_cause    <= CAUSE_NONE;
                state         <= HOLD;
            end

            if (!run || restart)
                state <= IDLE;
        end
    end

    // registered chip controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band     <= '0;
            trim     <= 5'd16;
            en_bias  <= 1'b0;
            en_osc   <= 1'b0;
            en_rot   <= 1'b0;
            en_pump  <= 1'b0;
            en_mon   <= 1'b0;
            cal_hold <= 1'b0;
            cal_sel  <= TAP_MID;
            div_rst  <= 1'b1;
            locked   <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            band     <= manual_band_en ? manual_band : band_code;
            trim     <= manual_trim_en ? manual_trim : gain_trim;
            en_bias  <= (state != IDLE);
            en_osc   <= (state != IDLE) && (state != BIAS);
            en_rot   <= (state == OSC) || (state == ROTATE);
            en_pump  <= (state == LOCK);
            en_mon   <= (state == LOCK);
            cal_hold <= (state == HOLD) || (state == BAND) || (state == GAIN) || (state == FAIL && released);
            cal_sel  <= (state == GAIN) ? gain_cal_sel : TAP_MID;
            div_rst  <= !released;
            locked   <= (state == LOCK) && lock_locked;
            cal_fail <= (state == FAIL);
        end
    end

endmodule
