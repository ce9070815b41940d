// daprsa_stop_detect: STOP seen, and whether START came before it
`timescale 1ns/1ps
`default_nettype none

module daprsa_stop_detect (
    input  wire  start,
    input  wire  stop,
    input  wire  clear,        // arm: high clears, as in the TAC's detector
    output logic stop_seen,
    output logic stop_ordered  // START had come when STOP came
);

    logic start_seen;

    // START and STOP are asynchronous pulses too short for a synchroniser to
    // catch, so each sets a flop on its own rising edge. The control reads
    // them through synchronisers once they are static.
    always_ff @(posedge start or posedge clear) begin
        if (clear) start_seen <= 1'b0;
        else       start_seen <= 1'b1;
    end

    // First STOP only, and later ones leave both flops as they are. A STOP ahead
    // of START clocks in 0 (the TAC ignores it). When the two coincide the order
    // flop may go metastable, but it settles long before it is read and either
    // answer is right for an interval near zero.
    always_ff @(posedge stop or posedge clear) begin
        if (clear) begin
            stop_seen    <= 1'b0;
            stop_ordered <= 1'b0;
        end else if (!stop_seen) begin
            stop_seen    <= 1'b1;
            stop_ordered <= start_seen;
        end
    end

endmodule

`default_nettype wire
