// daprsa_control: one conversion per host request, on CK_IN.
// A request arms the TAC and waits for STOP or the time-out. The lines, gated
// off since the last conversion and so empty, then open together on one CK_IN
// edge once the buffer has settled, because each edge takes its delay from vb
// at entry, and the oscillator counts after the hold settle. The result is
// handed over and the counters reset only after the oscillator has stopped,
// so every reset of the ckdco domain moves while its clock is still.
`timescale 1ns/1ps
`default_nettype none

module daprsa_control #(
    parameter int ARM_CYCLES     = 20,   // arm high: vb slews back to vref
    parameter int TIMEOUT_CYCLES = 100,  // wait for STOP after arm falls
    parameter int LAUNCH_CYCLES  = 8,    // STOP seen to the lines' first edge
    parameter int SETTLE_CYCLES  = 20,   // hold settle before the count
    parameter int HALT_CYCLES    = 4     // longer than the slowest period
) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         req,
    input  wire         stop_seen,       // synchronised
    input  wire         stop_ordered,    // synchronised
    input  wire         range_decided,   // synchronised
    input  wire         range_under,     // synchronised
    input  wire         range_over,      // synchronised
    input  wire         done,            // synchronised from ckdco
    input  wire  [14:0] nsamp,
    input  wire  [14:0] n_y,             // frozen when done
    input  wire  [14:0] n_dco,
    output logic        arm,
    output logic        gate,
    output logic        en,
    output logic        en_cnt,
    output logic        cnt_rst_n,
    output logic        busy,
    output logic [14:0] nsamp_run,
    output logic        load,
    output logic [32:0] word
);

    typedef enum logic [3:0] {
        IDLE, ARMING, WAIT, LAUNCH, SETTLE, COUNT, HALT, RELEASE, CLEAR, CLOSE
    } state_t;

    state_t      state, state_next;
    logic [15:0] timer;
    logic        timed_out;
    logic        expired;
    logic        flag_under, flag_over;

    always_comb begin
        case (state)
            ARMING:  expired = (timer == 16'(ARM_CYCLES - 1));
            WAIT:    expired = (timer == 16'(TIMEOUT_CYCLES - 1));
            LAUNCH:  expired = (timer == 16'(LAUNCH_CYCLES - 1));
            SETTLE:  expired = (timer == 16'(SETTLE_CYCLES - 1));
            HALT:    expired = (timer == 16'(HALT_CYCLES - 1));
            default: expired = 1'b0;
        endcase
    end

    always_comb begin
        state_next = state;
        case (state)
            IDLE:    if (req) state_next = ARMING;
            ARMING:  if (expired) state_next = WAIT;
            WAIT:    if (stop_seen || expired) state_next = LAUNCH;
            LAUNCH:  if (expired) state_next = SETTLE;
            SETTLE:  if (expired) state_next = COUNT;
            COUNT:   if (done) state_next = HALT;
            HALT:    if (expired) state_next = RELEASE;
            RELEASE: state_next = CLEAR;
            CLEAR:   state_next = CLOSE;
            CLOSE:   state_next = IDLE;
            default: state_next = IDLE;
        endcase
    end

    // range: a missing STOP, then STOP ahead of START, then the line count
    always_comb begin
        if (timed_out || !range_decided) begin
            flag_under = 1'b0;
            flag_over  = 1'b1;
        end else if (!stop_ordered) begin
            flag_under = 1'b1;
            flag_over  = 1'b0;
        end else begin
            flag_under = range_under;
            flag_over  = range_over;
        end
    end

    // Every output is a flop: arm, en and the counter reset must never glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            timed_out <= 1'b0;
            arm       <= 1'b1;
            gate      <= 1'b0;
            en        <= 1'b0;
            en_cnt    <= 1'b0;
            cnt_rst_n <= 1'b0;
            busy      <= 1'b0;
            nsamp_run <= '0;
            load      <= 1'b0;
            word      <= '0;
        end else begin
            state <= state_next;
            timer <= (state_next != state) ? '0 : timer + 1'b1;

            arm       <= (state_next == IDLE) || (state_next == ARMING);
            gate      <= (state_next == SETTLE) || (state_next == COUNT) || (state_next == HALT);
            en        <= (state_next == COUNT);
            en_cnt    <= (state_next == SETTLE) || (state_next == COUNT) || (state_next == HALT)
                         || (state_next == RELEASE);
            cnt_rst_n <= (state_next != IDLE) && (state_next != CLEAR) && (state_next != CLOSE);

            // busy falls as the hand-over's select moves to the new word
            busy      <= (state_next != IDLE);

            // the previous result is marked stale as the next conversion starts
            load <= 1'b0;
            if (state == IDLE && req) begin
                nsamp_run <= nsamp;
                timed_out <= 1'b0;
                load      <= 1'b1;
                word      <= {1'b0, word[31:0]};
            end
            if (state == WAIT && !stop_seen && expired) timed_out <= 1'b1;

            // result word: valid, over, under, N_DCO, N_Y
            if (state == RELEASE) begin
                load <= 1'b1;
                word <= {1'b1, flag_over, flag_under, n_dco, n_y};
            end
        end
    end

endmodule

`default_nettype wire
