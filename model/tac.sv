// tac: one-shot edge detector, I_T = I_u (k0 + trim) into C_H, time-out, hold droop
`timescale 1ns/1fs

module tac (
    input  wire       start,
    input  wire       stop,
    input  wire       arm,
    input  wire [4:0] trim,
    input  var real   gain_scale,   // the die's deviation of I_u / C_H, 1 nominal
    output real       vtac
);
    import daprsa_params::*;

    // The ramp is drawn in steps the buffer follows; the held value is exact.
    localparam real RAMP_STEP_NS = 0.25;
    localparam real DROOP_STEP_NS = 100.0;

    localparam int READY = 0, CHARGING = 1, HELD = 2;

    int   state;
    int   code;
    bit   stop_seen;
    real  t_start, t_end, t_droop;
    real  t_from, v_from, v_end;    // the ramp's segment, from (t_from, v_from) to (t_end, v_end)
    event charge;

    initial begin
        load();
        state = READY;
        vtac  = tac_v0_v;
    end

    // the held value of a charge that ends at t: the law at dt = t - t_ped - START
    function automatic real held(input real t);
        return tac_v0_v + gain_scale * (tac_vtac(code, t - tac_t_ped_ns - t_start) - tac_v0_v);
    endfunction

    function automatic real ramp(input real t);
        if (t >= t_end || t_end - t_from < 1.0e-6) return v_end;
        return v_from + (v_end - v_from) * (t - t_from) / (t_end - t_from);
    endfunction

    // arm clears the detector and holds C_H at vref
    always @(posedge arm) begin
        state = READY;
        stop_seen = 1'b0;
        vtac = tac_v0_v;
    end

    // START: the charge runs until STOP + t_ped, or the time-out
    always @(posedge start) begin
        if (!arm && state == READY) begin
            state     = CHARGING;
            stop_seen = 1'b0;
            code      = int'(trim);
            t_start   = $realtime;
            t_from    = t_start;
            v_from    = tac_v0_v;
            t_end     = t_start + tac_timeout_ns;
            v_end     = held(t_end);
            -> charge;
        end
    end

    // STOP counts once, and only after START
    always @(posedge stop) begin
        if (!arm && state == CHARGING && !stop_seen) begin
            stop_seen = 1'b1;
            if ($realtime + tac_t_ped_ns < t_end) begin
                v_from = ramp($realtime);
                t_from = $realtime;
                t_end  = $realtime + tac_t_ped_ns;
                v_end  = held(t_end);
            end
        end
    end

    // ramp
    initial forever begin
        @(charge);
        // a remainder under the 1 fs precision would round to a zero delay
        while (state == CHARGING && $realtime < t_end - 1.0e-6) begin
            if (t_end - $realtime > RAMP_STEP_NS) #(RAMP_STEP_NS);
            else #(t_end - $realtime);
            if (state == CHARGING) vtac = ramp($realtime);
        end
        if (state == CHARGING) begin
            vtac    = v_end;
            state   = HELD;
            t_droop = $realtime;
        end
    end

    // hold droop: dvtac/dt = -rate(vtac)
    initial forever begin
        #(DROOP_STEP_NS);
        if (state == HELD) begin
            vtac    = vtac - droop_rate(vtac) * ($realtime - t_droop) * 1.0e-3;
            t_droop = $realtime;
        end
    end

endmodule
