`timescale 1ns / 1ps

module readout_cell #(
    // farads
    parameter real CINT = 0.96e-12,
    parameter real C1 = 1.5e-12,
    parameter real CP2 = 20.0e-15,

    // seconds by which A2 lags vin
    parameter real LEAD = 0.6e-6,

    // buffer gains, and offsets in volts at vref (A2, A4) or vl (A3)
    parameter real GAIN_A2 = 1.0,
    parameter real OFFSET_A2 = 0.0,
    parameter real GAIN_A4 = 1.0,
    parameter real OFFSET_A4 = 0.0,
    parameter real GAIN_A3 = 1.0,
    parameter real OFFSET_A3 = 0.0,

    // output above vl in a dark frame, in volts
    parameter real DARK_OFFSET = 0.0,

    // volts per second while v2 floats
    parameter real DROOP = 0.0,

    // rms volts, one sample a frame
    parameter real NOISE = 0.0,
    parameter integer SEED = 1
) (
    input real vdd,
    input real vss,
    // amperes into the cell
    input real det,
    input real vref,
    input real vl,
    input real ibias,
    input logic phi_r,
    input logic phi_1,
    input logic phi_2,
    input logic phi_3,
    input logic phi_4,
    output real out
);

    localparam real SHARE = C1 / (C1 + CP2);

    // a drooping output is brought up to date at least this often (ns)
    localparam real REFRESH = 1000.0;

    // inner nodes, named as in the cell
    real vin, vh, a2o, a4o, v1, v2;

    real charge;
    real current;
    real lagged;
    real last;
    real pedestal;
    integer seed = SEED;
    logic started = 1'b0;

    // switch states over the interval being brought up to date
    logic sr, s1, s2, s3, s4;

    initial begin
        if (CINT <= 0.0 || C1 <= 0.0 || CP2 < 0.0 || LEAD < 0.0 || NOISE < 0.0)
            $fatal(1, "readout_cell: CINT and C1 must be positive, CP2, LEAD and NOISE not negative");
    end

    function automatic real follow(input real gain, input real offset, input real level);
        return vref + offset + gain * (level - vref);
    endfunction

    // A2 is one pole with time constant LEAD, solved exactly for the linear ramp of
    // vin between updates. On a steady ramp it lags vin by LEAD. Several events can
    // fall in one time step, and an update of no span must leave the pole where it is.
    function automatic real lag(input real previous, input real start, input real stop,
                                input real span);
        real slope;
        if (LEAD == 0.0)
            return stop;
        if (span <= 0.0)
            return previous;
        slope = (stop - start) / span;
        return stop - slope * LEAD + (previous - start + slope * LEAD) * $exp(-span / LEAD);
    endfunction

    task automatic update;
        real now, span, start, next_v1;
        now = $realtime * 1.0e-9;

        if (!started) begin
            started = 1'b1;
            charge = 0.0;
            vin = vref;
            vh = vref;
            lagged = vref;
            v1 = vl;
            v2 = vl;
            {sr, s1, s2, s3, s4} = {phi_r === 1'b1, phi_1 === 1'b1, phi_2 === 1'b1,
                                    phi_3 === 1'b1, phi_4 === 1'b1};
        end else begin
            // integration and the plates over the interval just ended
            span = now - last;
            start = vin;
            if (!sr)
                charge = charge + current * span;
            vin = vref - charge / CINT;
            lagged = lag(lagged, start, vin, span);
            if (s4)
                vh = vin;
            a2o = follow(GAIN_A2, OFFSET_A2, lagged);
            a4o = follow(GAIN_A4, OFFSET_A4, vh);
            next_v1 = s1 ? a2o : (s3 ? vl : v1);
            if (s2)
                v2 = a4o;
            else
                v2 = v2 + SHARE * (next_v1 - v1) + DROOP / GAIN_A3 * span;
            v1 = next_v1;

            // switches that change now
            if (phi_r === 1'b1 && !sr) begin
                charge = 0.0;
                vin = vref;
            end
            sr = phi_r === 1'b1;

            if (phi_4 === 1'b1 && !s4)
                vh = vin;
            s4 = phi_4 === 1'b1;
            a4o = follow(GAIN_A4, OFFSET_A4, vh);

            if (phi_2 === 1'b1 && !s2)
                v2 = a4o;
            s2 = phi_2 === 1'b1;

            if (phi_1 === 1'b1 && !s1) begin
                if (!s2)
                    v2 = v2 + SHARE * (a2o - v1);
                v1 = a2o;
            end
            s1 = phi_1 === 1'b1;

            if (phi_3 === 1'b1 && !s3 && !s1) begin
                if (!s2)
                    v2 = v2 + SHARE * (vl - v1) + transfer_step();
                v1 = vl;
            end
            s3 = phi_3 === 1'b1;
        end

        current = det;
        last = now;
        out = vl + OFFSET_A3 + GAIN_A3 * (v2 - vl);
    endtask

    // The pedestal is what a dark frame leaves on v2 beyond the charge sharing and
    // buffer offsets that the model carries, so a dark frame reads vl + DARK_OFFSET.
    // The frame's noise sample is drawn here, once, as C1's charge is transferred.
    function automatic real transfer_step;
        real dark, sample;
        dark = follow(GAIN_A4, OFFSET_A4, vref) - vl
             - SHARE * (follow(GAIN_A2, OFFSET_A2, vref) - vl);
        pedestal = (DARK_OFFSET - OFFSET_A3) / GAIN_A3 - dark;
        sample = 0.0;
        if (NOISE > 0.0)
            sample = NOISE * $dist_normal(seed, 0, 1000000) * 1.0e-6;
        return pedestal + sample / GAIN_A3;
    endfunction

    always @(det, vref, vl, phi_r, phi_1, phi_2, phi_3, phi_4)
        update();

    if (DROOP != 0.0) begin : refresh
        always #(REFRESH) update();
    end

endmodule
