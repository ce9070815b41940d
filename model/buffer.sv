// buffer: vb follows vtac + offset with one time constant
`timescale 1ns/1fs

module buffer (
    input  var real vtac,
    output real     vb
);
    import daprsa_params::*;

    // While it settles, vb is brought up to date every STEP_NS; once within
    // SETTLED_V it moves only when vtac does.
    localparam real STEP_NS   = 0.25;
    localparam real SETTLED_V = 1.0e-7;

    real target, t_last;

    // exact for a target held since t_last
    function automatic void advance();
        vb = target + (vb - target) * $exp(-($realtime - t_last) / buf_settle_ns);
        t_last = $realtime;
    endfunction

    // starts settled at the reset level
    initial begin
        load();
        target = tac_v0_v + buf_offset_v;
        vb     = target;
        t_last = 0.0;
    end

    always @(vtac) begin
        advance();
        target = vtac + buf_offset_v;
    end

    initial forever begin
        wait (vb - target > SETTLED_V || target - vb > SETTLED_V);
        while (vb - target > SETTLED_V || target - vb > SETTLED_V) begin
            #(STEP_NS);
            advance();
        end
    end

endmodule
