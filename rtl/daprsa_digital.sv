// daprsa_digital: the converter's digital top, next to the analog macro.
// Host registers and the conversion control run on CK_IN, the counters
// (daprsa_logic) on the oscillator, and START, STOP and the lines' outputs
// clock small detectors of their own. Every crossing into CK_IN goes through
// a two-flop synchroniser, and the counts are copied only after the
// oscillator has stopped.
`timescale 1ns/1ps
`default_nettype none

module daprsa_digital #(
    parameter int ARM_CYCLES     = 20,
    parameter int TIMEOUT_CYCLES = 100,
    parameter int LAUNCH_CYCLES  = 8,
    parameter int SETTLE_CYCLES  = 20,
    parameter int HALT_CYCLES    = 4
) (
    input  wire         ck_in,
    input  wire         por_n,
    // host
    input  wire         req,
    input  wire         wr,
    input  wire  [2:0]  addr,
    input  wire  [19:0] wdata,
    output wire  [32:0] result_a,
    output wire  [32:0] result_b,
    output wire         result_sel,
    output wire         busy,
    output wire  [19:0] c0,
    output wire  [19:0] c1,
    output wire  [19:0] c2,
    output wire  [19:0] c3,
    // analog macro
    input  wire         start,
    input  wire         stop,
    input  wire         cka,
    input  wire         ckb,
    input  wire         cktau,
    input  wire         ckdco,
    output wire         arm,
    output wire  [4:0]  trim,
    output wire  [4:0]  otrim,
    output wire         ck_in_a,
    output wire         ck_in_b,
    output wire         en,
    output wire  [3:0]  code
);

    wire        rst_n;
    wire [14:0] nsamp, nsamp_run;
    wire        gate, en_cnt, cnt_rst_n;
    wire        stop_seen, stop_ordered;
    wire        range_decided, range_under, range_over;
    wire        stop_seen_s, stop_ordered_s;
    wire        range_decided_s, range_under_s, range_over_s;
    wire [14:0] n_y, n_dco;
    wire        done;
    logic       done_q;
    wire        done_s;
    wire        load;
    wire [32:0] word;

    // reset: asserted at once, released on CK_IN
    daprsa_sync u_rst_sync (.clk(ck_in), .rst_n(por_n), .d(1'b1), .q(rst_n));

    daprsa_regs u_regs (
        .clk (ck_in), .rst_n (rst_n),
        .wr (wr), .addr (addr), .wdata (wdata),
        .trim (trim), .otrim (otrim),
        .c0 (c0), .c1 (c1), .c2 (c2), .c3 (c3),
        .nsamp (nsamp)
    );

    // edge detectors, cleared while armed
    daprsa_stop_detect u_stop (
        .start (start), .stop (stop), .clear (arm),
        .stop_seen (stop_seen), .stop_ordered (stop_ordered)
    );

    daprsa_range u_range (
        .cka (cka), .ckb (ckb), .clear (arm),
        .decided (range_decided), .under (range_under), .over (range_over)
    );

    daprsa_sync u_sync_stop    (.clk(ck_in), .rst_n(rst_n), .d(stop_seen),     .q(stop_seen_s));
    daprsa_sync u_sync_order   (.clk(ck_in), .rst_n(rst_n), .d(stop_ordered),  .q(stop_ordered_s));
    daprsa_sync u_sync_decided (.clk(ck_in), .rst_n(rst_n), .d(range_decided), .q(range_decided_s));
    daprsa_sync u_sync_under   (.clk(ck_in), .rst_n(rst_n), .d(range_under),   .q(range_under_s));
    daprsa_sync u_sync_over    (.clk(ck_in), .rst_n(rst_n), .d(range_over),    .q(range_over_s));

    // oscillator domain
    daprsa_logic u_logic (
        .ckdco  (ckdco),
        .por_n  (por_n),
        .rst_n  (cnt_rst_n),
        .en_cnt (en_cnt),
        .cktau  (cktau),
        .nsamp  (nsamp_run),
        .code   (code),
        .n_y    (n_y),
        .n_dco  (n_dco),
        .done   (done)
    );

    // done is a decode of the counters: a flop in its own domain feeds the
    // synchroniser
    always_ff @(posedge ckdco or negedge cnt_rst_n) begin
        if (!cnt_rst_n) done_q <= 1'b0;
        else            done_q <= done;
    end

    daprsa_sync u_sync_done (.clk(ck_in), .rst_n(rst_n), .d(done_q), .q(done_s));

    daprsa_control #(
        .ARM_CYCLES     (ARM_CYCLES),
        .TIMEOUT_CYCLES (TIMEOUT_CYCLES),
        .LAUNCH_CYCLES  (LAUNCH_CYCLES),
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .HALT_CYCLES    (HALT_CYCLES)
    ) u_control (
        .clk            (ck_in),
        .rst_n          (rst_n),
        .req            (req),
        .stop_seen      (stop_seen_s),
        .stop_ordered   (stop_ordered_s),
        .range_decided  (range_decided_s),
        .range_under    (range_under_s),
        .range_over     (range_over_s),
        .done           (done_s),
        .nsamp          (nsamp),
        .n_y            (n_y),
        .n_dco          (n_dco),
        .arm            (arm),
        .gate           (gate),
        .en             (en),
        .en_cnt         (en_cnt),
        .cnt_rst_n      (cnt_rst_n),
        .busy           (busy),
        .nsamp_run      (nsamp_run),
        .load           (load),
        .word           (word)
    );

    // both lines' clocks through one enable, so they open on the same edge
    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dlclkp_1 u_gate_a (.CLK (ck_in), .GATE (gate), .GCLK (ck_in_a));

    (* keep, dont_touch = "true" *)
    sky130_fd_sc_hd__dlclkp_1 u_gate_b (.CLK (ck_in), .GATE (gate), .GCLK (ck_in_b));

    daprsa_handover #(.W(33)) u_handover (
        .clk (ck_in), .rst_n (rst_n),
        .load (load), .word (word),
        .word_a (result_a), .word_b (result_b), .select (result_sel)
    );

endmodule

`default_nettype wire
