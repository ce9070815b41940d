// vcdl: a current-starved delay line as a transport delay, evaluated at each input edge
`timescale 1ns/1fs

module vcdl #(
    // Line A follows vctrl through the pair's measured transfer D_A - D_B;
    // line B, at vref, is that table's reference.
    parameter bit CONTROLLED = 1'b1
) (
    input  wire       in,
    output logic      out,
    input  var real   vctrl,
    input  wire [4:0] otrim,
    input  var real   offset_ns     // the die's deviation of D_A - D_B
);
    import daprsa_params::*;

    // two edges closer than this at the output cancel (the stages swallow the runt)
    localparam real RUNT_NS = 0.3;
    localparam real RESOLUTION_NS = 1.0e-6;

    real  edge_time[$];
    logic edge_level[$];
    event queued;

    function automatic real delay_ns();
        return line_d_b_ns + (CONTROLLED ? line_dab(vctrl) : 0.0) - otrim_shift(otrim) + offset_ns;
    endfunction

    initial begin
        load();
        out = 1'b0;
    end

    always @(in) begin
        real t_out;
        t_out = $realtime + delay_ns();
        if (edge_time.size() > 0 && t_out - edge_time[edge_time.size() - 1] < RUNT_NS) begin
            edge_time.delete(edge_time.size() - 1);
            edge_level.delete(edge_level.size() - 1);
        end else begin
            edge_time.push_back(t_out);
            edge_level.push_back(in);
            -> queued;
        end
    end

    // The head can be cancelled while we wait for it, so it is checked again on waking.
    initial forever begin
        if (edge_time.size() == 0) @(queued);
        else if (edge_time[0] > $realtime + RESOLUTION_NS) #(edge_time[0] - $realtime);
        else begin
            out = edge_level[0];
            edge_time.delete(0);
            edge_level.delete(0);
        end
    end

endmodule
