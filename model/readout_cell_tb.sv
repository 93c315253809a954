`timescale 1ns / 1ps

module readout_cell_tb;

    localparam real CINT = 0.97e-12;
    localparam real C1 = 1.57e-12;
    localparam real CP2 = 21.5e-15;
    localparam real LEAD = 2.28e-6;
    localparam real GAIN_A2 = 0.99996;
    localparam real GAIN_A4 = 0.99990;
    localparam real GAIN_A3 = 1.00028;
    localparam real OFFSET_A2 = 0.47e-3;
    localparam real OFFSET_A4 = -0.35e-3;
    localparam real OFFSET_A3 = 0.90e-3;
    localparam real DARK_OFFSET = 12.4e-3;
    localparam real DROOP = 20.0;
    localparam real NOISE = 250.0e-6;
    localparam real VREF = 1.15;
    localparam real VL = 0.55;
    localparam real FULL_SCALE = 5.0e-9;
    localparam real SHARE = C1 / (C1 + CP2);

    localparam real TOLERANCE = 1.0e-6;
    localparam integer NOISE_FRAMES = 2000;

    real det = 0.0;
    real vdd = 1.8, vss = 0.0, vref = VREF, vl = VL, ibias = 100.0e-9;
    logic phi_r = 1'b1, phi_1 = 1'b0, phi_2 = 1'b0, phi_3 = 1'b1, phi_4 = 1'b1;
    real quiet, noisy, drooping;

    integer checks = 0;

    // The three copies differ only in noise and droop, so each copy's difference from
    // the quiet one is its own term.

    readout_cell #(
        .CINT(CINT), .C1(C1), .CP2(CP2), .LEAD(LEAD),
        .GAIN_A2(GAIN_A2), .OFFSET_A2(OFFSET_A2), .GAIN_A4(GAIN_A4), .OFFSET_A4(OFFSET_A4),
        .GAIN_A3(GAIN_A3), .OFFSET_A3(OFFSET_A3), .DARK_OFFSET(DARK_OFFSET)
    ) quiet_cell (
        .vdd(vdd), .vss(vss), .det(det), .vref(vref), .vl(vl), .ibias(ibias),
        .phi_r(phi_r), .phi_1(phi_1), .phi_2(phi_2), .phi_3(phi_3), .phi_4(phi_4), .out(quiet)
    );

    readout_cell #(
        .CINT(CINT), .C1(C1), .CP2(CP2), .LEAD(LEAD),
        .GAIN_A2(GAIN_A2), .OFFSET_A2(OFFSET_A2), .GAIN_A4(GAIN_A4), .OFFSET_A4(OFFSET_A4),
        .GAIN_A3(GAIN_A3), .OFFSET_A3(OFFSET_A3), .DARK_OFFSET(DARK_OFFSET),
        .NOISE(NOISE), .SEED(11)
    ) noisy_cell (
        .vdd(vdd), .vss(vss), .det(det), .vref(vref), .vl(vl), .ibias(ibias),
        .phi_r(phi_r), .phi_1(phi_1), .phi_2(phi_2), .phi_3(phi_3), .phi_4(phi_4), .out(noisy)
    );

    readout_cell #(
        .CINT(CINT), .C1(C1), .CP2(CP2), .LEAD(LEAD),
        .GAIN_A2(GAIN_A2), .OFFSET_A2(OFFSET_A2), .GAIN_A4(GAIN_A4), .OFFSET_A4(OFFSET_A4),
        .GAIN_A3(GAIN_A3), .OFFSET_A3(OFFSET_A3), .DARK_OFFSET(DARK_OFFSET), .DROOP(DROOP)
    ) drooping_cell (
        .vdd(vdd), .vss(vss), .det(det), .vref(vref), .vl(vl), .ibias(ibias),
        .phi_r(phi_r), .phi_1(phi_1), .phi_2(phi_2), .phi_3(phi_3), .phi_4(phi_4), .out(drooping)
    );

    task automatic check(input string name, input real value, input real expected,
                         input real tolerance);
        checks = checks + 1;
        if (!(value <= expected + tolerance && value >= expected - tolerance))
            $fatal(1, "readout_cell_tb: %s is %.9f, expected %.9f within %.3g", name, value,
                   expected, tolerance);
    endtask

    // One frame as the cell's benches drive it (times in ns, tint of 16 us or more).
    // The current flows from the frame start, or from the fall of phi_4 when late is set.
    task automatic frame(input real tint, input real amps, input bit late);
        real tint_end, phi_3_fall;
        tint_end = 21.0e3 + tint;
        phi_3_fall = tint_end - 16.0e3;
        phi_r = 1'b1;
        phi_4 = 1'b1;
        det = late ? 0.0 : amps;
        #13.0e3 phi_r = 1'b0;
        #8.0e3 phi_4 = 1'b0;
        det = amps;
        #(phi_3_fall - 21.0e3) phi_3 = 1'b0;
        #0.5e3 phi_2 = 1'b1;
        #0.5e3 phi_1 = 1'b1;
        #(tint_end - phi_3_fall - 1.0e3) phi_2 = 1'b0;
        #0.5e3 phi_1 = 1'b0;
        #0.5e3 phi_3 = 1'b1;
        #2.0e3;
    endtask

    // out 5 us after phi_3 rises, just after that instant's refresh
    task automatic read_after(input real delay, output real value);
        #(delay + 0.001) value = quiet;
    endtask

    function automatic real signal(input real amps, input real window, input real sampled);
        return amps / CINT * GAIN_A3
             * (SHARE * GAIN_A2 * (window - LEAD) - (GAIN_A4 - SHARE * GAIN_A2) * sampled);
    endfunction

    real value, held, sum, squares, sample, mean, sigma;
    integer index;

    initial begin
        // start-up frame, then a dark frame
        frame(100.0e3, 0.0, 1'b0);
        frame(100.0e3, 0.0, 1'b0);
        fork
            frame(100.0e3, FULL_SCALE, 1'b1);
            begin
                read_after(3.0e3, value);
                check("dark frame", value, VL + DARK_OFFSET, TOLERANCE);
                check("dark drooping", drooping - quiet, DROOP * 6.0e-6, TOLERANCE);
            end
        join

        // full scale from the fall of phi_4, so C2 holds vref
        fork
            frame(100.0e3, 0.0, 1'b0);
            begin
                read_after(3.0e3, value);
                check("full-scale frame", value,
                      VL + DARK_OFFSET + FULL_SCALE * (100.0e-6 - LEAD) / CINT * GAIN_A2 * GAIN_A3 * SHARE,
                      TOLERANCE);
                held = noisy - quiet;
                #10.0e3;
                check("noise held", noisy - quiet, held, TOLERANCE);
                check("droop over 16 us", drooping - quiet, DROOP * 16.0e-6, TOLERANCE);
            end
        join

        // dark again after full scale, then full scale through the whole frame, where
        // C2 samples 8 us of integration
        fork
            frame(100.0e3, FULL_SCALE, 1'b0);
            begin
                read_after(3.0e3, value);
                check("dark after full scale", value, VL + DARK_OFFSET, TOLERANCE);
            end
        join
        fork
            frame(100.0e3, 0.0, 1'b0);
            begin
                read_after(3.0e3, value);
                check("full scale through the frame", value,
                      VL + DARK_OFFSET + signal(FULL_SCALE, 100.0e-6, 8.0e-6), TOLERANCE);
                read_after(60.0e3, value);
                check("held value", value,
                      VL + DARK_OFFSET + signal(FULL_SCALE, 100.0e-6, 8.0e-6), TOLERANCE);
            end
        join

        // half scale at a short tint
        fork
            frame(20.0e3, 0.5 * FULL_SCALE, 1'b0);
            begin
                read_after(3.0e3, value);
                check("dark before half scale", value, VL + DARK_OFFSET, TOLERANCE);
            end
        join
        fork
            frame(20.0e3, 0.0, 1'b0);
            begin
                read_after(3.0e3, value);
                check("half scale at 20 us", value,
                      VL + DARK_OFFSET + signal(0.5 * FULL_SCALE, 20.0e-6, 8.0e-6), TOLERANCE);
            end
        join

        // noise: one sample a frame, Gaussian with the set sigma. Over 2000 frames the
        // sample sigma has a standard error of 1.6 percent and the mean one of
        // 0.022 sigma; the bounds are four of each.
        sum = 0.0;
        squares = 0.0;
        for (index = 0; index < NOISE_FRAMES; index = index + 1) begin
            fork
                frame(20.0e3, 0.0, 1'b0);
                begin
                    read_after(3.0e3, value);
                    sample = noisy - quiet;
                end
            join
            sum = sum + sample;
            squares = squares + sample * sample;
        end
        mean = sum / NOISE_FRAMES;
        sigma = $sqrt((squares - NOISE_FRAMES * mean * mean) / (NOISE_FRAMES - 1));
        check("noise mean", mean, 0.0, 4.0 * NOISE / $sqrt(NOISE_FRAMES));
        check("noise sigma", sigma, NOISE, 4.0 * NOISE / $sqrt(2.0 * (NOISE_FRAMES - 1)));

        $display("readout_cell_tb: pass, %0d checks, noise sigma %.1f uV and mean %.1f uV over %0d frames",
                 checks, sigma * 1.0e6, mean * 1.0e6, NOISE_FRAMES);
        $finish;
    end

endmodule

// Plays a recorded stimulus into the model for the model bench. Each line of the file
// named by +events= holds a time in ns (to 1 ps), det, vref, vl, the five phases and a
// read flag, and every read prints the output as "out = value".
module readout_cell_player #(
    parameter real CINT = 0.96e-12,
    parameter real C1 = 1.5e-12,
    parameter real CP2 = 20.0e-15,
    parameter real LEAD = 0.6e-6,
    parameter real GAIN_A2 = 1.0,
    parameter real OFFSET_A2 = 0.0,
    parameter real GAIN_A4 = 1.0,
    parameter real OFFSET_A4 = 0.0,
    parameter real GAIN_A3 = 1.0,
    parameter real OFFSET_A3 = 0.0,
    parameter real DARK_OFFSET = 0.0,
    parameter real DROOP = 0.0,
    parameter real NOISE = 0.0,
    parameter integer SEED = 1,
    parameter real VDD = 1.8,
    parameter real IBIAS = 100.0e-9
);

    real det = 0.0, vref = 0.0, vl = 0.0, out;
    real vdd = VDD, vss = 0.0, ibias = IBIAS;
    logic phi_r, phi_1, phi_2, phi_3, phi_4;

    readout_cell #(
        .CINT(CINT), .C1(C1), .CP2(CP2), .LEAD(LEAD),
        .GAIN_A2(GAIN_A2), .OFFSET_A2(OFFSET_A2), .GAIN_A4(GAIN_A4), .OFFSET_A4(OFFSET_A4),
        .GAIN_A3(GAIN_A3), .OFFSET_A3(OFFSET_A3), .DARK_OFFSET(DARK_OFFSET),
        .DROOP(DROOP), .NOISE(NOISE), .SEED(SEED)
    ) readout (
        .vdd(vdd), .vss(vss), .det(det), .vref(vref), .vl(vl), .ibias(ibias),
        .phi_r(phi_r), .phi_1(phi_1), .phi_2(phi_2), .phi_3(phi_3), .phi_4(phi_4), .out(out)
    );

    string path;
    integer file, count, line = 0;
    real at, current, reference, low;
    integer reset, plate_1, plate_2, transfer, sample, read;

    initial begin
        if (!$value$plusargs("events=%s", path))
            $fatal(1, "readout_cell_player: no +events=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "readout_cell_player: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f %f %d %d %d %d %d %d\n", at, current, reference, low,
                            reset, plate_1, plate_2, transfer, sample, read);
            line = line + 1;
            if (count != 10)
                $fatal(1, "readout_cell_player: line %0d of %s holds %0d fields, not 10", line,
                       path, count);
            if (at < $realtime - 0.0005)
                $fatal(1, "readout_cell_player: line %0d of %s goes back in time", line, path);
            #(at - $realtime);
            det = current;
            vref = reference;
            vl = low;
            {phi_r, phi_1, phi_2, phi_3, phi_4} = {reset[0], plate_1[0], plate_2[0], transfer[0],
                                                   sample[0]};
            if (read != 0)
                #0.001 $display("out = %.9e", out);
        end
        $fclose(file);
        $finish;
    end

endmodule
