`timescale 1ns / 1ps

// Counts fb edges over a gate of reference cycles. The gate is synchronised into the fb
// domain and counted there, and its delayed copy comes back as an acknowledge; once that
// has fallen the fb count is frozen and is read as a quasi-static bus. A gate that is
// never acknowledged, an acknowledge that does not fall or a zero count reports a dead fb.
// An abort drops the gate, and the next count starts only once the acknowledge is low.
// done follows the count by one cycle, so that a consumer can register what it derives from
// the count before it acts on it.
module vigiq_fb_counter #(
    parameter int ACK_TIMEOUT = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        fb_rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [14:0] cycles,
    output logic        done,
    output logic        dead,
    output logic [15:0] count
);

    logic        gate;
    logic        gate_meta;
    logic        gate_fb;
    logic        gate_fb_late;
    logic [15:0] fb_count;
    logic        ack;
    logic        loaded;

    // fb domain
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gate_meta    <= 1'b0;
            gate_fb      <= 1'b0;
            gate_fb_late <= 1'b0;
            fb_count     <= '0;
        end else begin
            gate_meta    <= gate;
            gate_fb      <= gate_meta;
            gate_fb_late <= gate_fb;
            if (gate_fb) begin
                if (!gate_fb_late)
                    fb_count <= 16'd1;
                else if (fb_count != 16'hffff)
                    fb_count <= fb_count + 16'd1;
            end
        end
    end

    vigiq_sync u_ack_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (gate_fb_late),
        .q    (ack)
    );

    // reference domain
    typedef enum logic [1:0] {
        IDLE,
        ARM,
        GATE,
        DRAIN
    } state_t;

    state_t      state;
    logic [14:0] timer;
    logic [14:0] length;
    logic        seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            gate  <= 1'b0;
            timer <= '0;
            length <= '0;
            seen  <= 1'b0;
            loaded <= 1'b0;
            done  <= 1'b0;
            dead  <= 1'b0;
            count <= '0;
        end else begin
            loaded <= 1'b0;
            done   <= loaded && !abort;
            case (state)
                IDLE: begin
                    if (start) begin
                        length <= cycles;
                        timer  <= 15'(ACK_TIMEOUT);
                        state  <= ARM;
                    end
                end

                ARM: begin
                    if (!ack) begin
                        gate  <= 1'b1;
                        timer <= length - 15'd1;
                        seen  <= 1'b0;
                        state <= GATE;
                    end else if (timer == '0) begin
                        dead  <= 1'b1;
                        count <= '0;
                        loaded <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer - 15'd1;
                    end
                end

                GATE: begin
                    if (ack)
                        seen <= 1'b1;
                    if (timer == '0) begin
                        gate <= 1'b0;
                        if (seen || ack) begin
                            timer <= 15'(ACK_TIMEOUT);
                            state <= DRAIN;
                        end else begin
                            dead  <= 1'b1;
                            count <= '0;
                            loaded <= 1'b1;
                            state <= IDLE;
                        end
                    end else begin
                        timer <= timer - 15'd1;
                    end
                end

                DRAIN: begin
                    if (!ack) begin
                        count <= fb_count;
                        dead  <= (fb_count == '0);
                        loaded <= 1'b1;
                        state <= IDLE;
                    end else if (timer == '0) begin
                        dead  <= 1'b1;
                        count <= '0;
                        loaded <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer - 15'd1;
                    end
                end

                default: state <= IDLE;
            endcase

            if (abort) begin
                gate  <= 1'b0;
                loaded <= 1'b0;
                state <= IDLE;
            end
        end
    end

endmodule
