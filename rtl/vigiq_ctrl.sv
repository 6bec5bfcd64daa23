`timescale 1ns / 1ps

// Controller of vigiq, clocked by the 125 MHz reference. It sequences bias, oscillator,
// rotation read and divider, then calibrates the band and the loop gain from fb counts,
// closes the loop and watches lock and the vctrl monitor. Every flag from the chip passes a
// two-flop synchroniser, and fb is counted in its own domain behind a synchronised gate.
module vigiq_ctrl (
    // the reference clock; ref alone is a SystemVerilog keyword
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       late,
    input  logic       low,
    input  logic       high,
    input  logic       q_leads,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic [3:0] band,
    output logic [4:0] trim,
    output logic       swap,
    output logic       en_bias,
    output logic       en_osc,
    output logic       en_rot,
    output logic       en_pump,
    output logic       en_mon,
    output logic       cal_hold,
    output logic [1:0] cal_sel,
    output logic       div_rst,
    output logic       locked,
    output logic       cal_fail
);

    logic              rst_ref_n;
    logic              rst_fb_n;
    logic              late_sync;
    logic              low_sync;
    logic              high_sync;
    logic              q_leads_sync;

    logic              run;
    logic              restart;
    logic              recalibrate;
    logic              manual_band_en;
    logic [3:0]        manual_band;
    logic              manual_trim_en;
    logic [4:0]        manual_trim;
    logic [7:0]        enable_settle;
    logic [7:0]        tap_settle;

    logic              count_start;
    logic              count_abort;
    logic [14:0]       count_cycles;
    logic              count_done;
    logic              count_dead;
    logic [15:0]       count;

    logic              band_start;
    logic              band_recentre;
    logic              band_measure_only;
    logic [3:0]        band_start_code;
    logic              band_abort;
    logic              band_done;
    logic              band_fail;
    logic [1:0]        band_cause;
    logic [3:0]        band_code;
    logic signed [8:0] band_residual;
    logic [7:0]        band_span;
    logic              band_count_start;

    logic              gain_start;
    logic              gain_above;
    logic              gain_abort;
    logic              gain_done;
    logic              gain_fail;
    logic [1:0]        gain_cal_sel;
    logic [4:0]        gain_trim;
    logic [15:0]       gain_delta;
    logic              gain_count_start;

    logic              lock_enable;
    logic              lock_locked;
    logic              lock_lost;
    logic              lock_timeout;
    logic [15:0]       lock_count;
    logic              lock_count_start;

    logic [3:0]        state_code;
    logic [2:0]        fail_cause;
    logic [1:0]        attempts;
    logic [3:0]        recalibrations;

    // resets and synchronisers
    vigiq_reset_sync u_rst_ref (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_ref_n)
    );

    vigiq_reset_sync u_rst_fb (
        .clk       (fb),
        .rst_n     (rst_n),
        .rst_sync_n(rst_fb_n)
    );

    vigiq_sync #(.WIDTH(4)) u_flags (
        .clk  (ref_clk),
        .rst_n(rst_ref_n),
        .d    ({late, low, high, q_leads}),
        .q    ({late_sync, low_sync, high_sync, q_leads_sync})
    );

    // fb counter shared by band search, gain and lock
    assign count_start = band_count_start | gain_count_start | lock_count_start;

    vigiq_fb_counter u_counter (
        .clk     (ref_clk),
        .rst_n   (rst_ref_n),
        .fb      (fb),
        .fb_rst_n(rst_fb_n),
        .start   (count_start),
        .abort   (count_abort),
        .cycles  (count_cycles),
        .done    (count_done),
        .dead    (count_dead),
        .count   (count)
    );

    vigiq_band_search u_band (
        .clk         (ref_clk),
        .rst_n       (rst_ref_n),
        .start       (band_start),
        .abort       (band_abort),
        .recentre    (band_recentre),
        .measure_only(band_measure_only),
        .start_code  (band_start_code),
        .done        (band_done),
        .fail        (band_fail),
        .cause       (band_cause),
        .code        (band_code),
        .residual    (band_residual),
        .span        (band_span),
        .count_start (band_count_start),
        .count_done  (count_done),
        .count_dead  (count_dead),
        .count       (count)
    );

    vigiq_gain_cal u_gain (
        .clk        (ref_clk),
        .rst_n      (rst_ref_n),
        .start      (gain_start),
        .abort      (gain_abort),
        .above      (gain_above),
        .settle     (tap_settle),
        .done       (gain_done),
        .fail       (gain_fail),
        .cal_sel    (gain_cal_sel),
        .trim       (gain_trim),
        .delta      (gain_delta),
        .count_start(gain_count_start),
        .count_done (count_done),
        .count_dead (count_dead),
        .count      (count)
    );

    vigiq_lock u_lock (
        .clk        (ref_clk),
        .rst_n      (rst_ref_n),
        .enable     (lock_enable),
        .late       (late_sync),
        .locked     (lock_locked),
        .lost       (lock_lost),
        .timeout    (lock_timeout),
        .last_count (lock_count),
        .count_start(lock_count_start),
        .count_done (count_done),
        .count_dead (count_dead),
        .count      (count)
    );

    vigiq_sequencer u_sequencer (
        .clk              (ref_clk),
        .rst_n            (rst_ref_n),
        .run              (run),
        .restart          (restart),
        .recalibrate      (recalibrate),
        .manual_band_en   (manual_band_en),
        .manual_band      (manual_band),
        .manual_trim_en   (manual_trim_en),
        .manual_trim      (manual_trim),
        .enable_settle    (enable_settle),
        .tap_settle       (tap_settle),
        .q_leads          (q_leads_sync),
        .low              (low_sync),
        .high             (high_sync),
        .band_start       (band_start),
        .band_recentre    (band_recentre),
        .band_measure_only(band_measure_only),
        .band_start_code  (band_start_code),
        .band_abort       (band_abort),
        .band_done        (band_done),
        .band_fail        (band_fail),
        .band_cause       (band_cause),
        .band_code        (band_code),
        .band_residual    (band_residual),
        .gain_start       (gain_start),
        .gain_above       (gain_above),
        .gain_abort       (gain_abort),
        .gain_done        (gain_done),
        .gain_fail        (gain_fail),
        .gain_cal_sel     (gain_cal_sel),
        .gain_trim        (gain_trim),
        .lock_enable      (lock_enable),
        .lock_locked      (lock_locked),
        .lock_lost        (lock_lost),
        .lock_timeout     (lock_timeout),
        .count_abort      (count_abort),
        .count_cycles     (count_cycles),
        .band             (band),
        .trim             (trim),
        .swap             (swap),
        .en_bias          (en_bias),
        .en_osc           (en_osc),
        .en_rot           (en_rot),
        .en_pump          (en_pump),
        .en_mon           (en_mon),
        .cal_hold         (cal_hold),
        .cal_sel          (cal_sel),
        .div_rst          (div_rst),
        .locked           (locked),
        .cal_fail         (cal_fail),
        .state_code       (state_code),
        .fail_cause       (fail_cause),
        .attempts         (attempts),
        .recalibrations   (recalibrations)
    );

    vigiq_regs u_regs (
        .clk           (ref_clk),
        .rst_n         (rst_ref_n),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .run           (run),
        .restart       (restart),
        .recalibrate   (recalibrate),
        .manual_band_en(manual_band_en),
        .manual_band   (manual_band),
        .manual_trim_en(manual_trim_en),
        .manual_trim   (manual_trim),
        .enable_settle (enable_settle),
        .tap_settle    (tap_settle),
        .locked        (locked),
        .cal_fail      (cal_fail),
        .swap          (swap),
        .fail_cause    (fail_cause),
        .band          (band),
        .trim          (trim),
        .residual      (band_residual),
        .span          (band_span),
        .delta         (gain_delta),
        .lock_count    (lock_count),
        .state_code    (state_code),
        .attempts      (attempts),
        .recalibrations(recalibrations)
    );

endmodule
