// Testbench of the channel model: charge events from a file, out_sh peaks and
// hit edges to files, and the mean and rms of out_sh over a quiet stretch.

module channel_tb;

    timeunit 1ns;
    timeprecision 1ns;

    localparam real STEP_S = 10e-9;

    logic tick = 1'b0;
    real  charge_e = 0.0;
    real  idark_a = 0.0;
    real  out_sh;
    logic hit;

    channel_model #(.STEP_S(STEP_S)) dut (
        .tick(tick), .charge_e(charge_e), .idark_a(idark_a), .out_sh(out_sh), .hit(hit)
    );

    string params_path, events_path, peaks_path, hits_path, trace_path;
    int    events_file, peaks_file, hits_file, trace_file;
    int    with_noise, trace_every, count;
    longint unsigned seed;
    real   idark_pa, stop_us, stats_from_us, window_us;

    initial begin
        real next_time, next_charge, time_us, rise_us;
        real resting, top, open_until, open_time, open_charge;
        real sum, sum_square;
        longint unsigned step, stop_step, samples;
        logic was_high;
        string line;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params= is missing");
        if (!$value$plusargs("events=%s", events_path)) $fatal(1, "+events= is missing");
        if (!$value$plusargs("peaks=%s", peaks_path)) $fatal(1, "+peaks= is missing");
        if (!$value$plusargs("hits=%s", hits_path)) $fatal(1, "+hits= is missing");
        if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "+stop_us= is missing");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise=%d", with_noise)) with_noise = 1;
        if (!$value$plusargs("idark_pa=%f", idark_pa)) idark_pa = 0.0;
        if (!$value$plusargs("stats_from_us=%f", stats_from_us)) stats_from_us = stop_us;
        if (!$value$plusargs("window_us=%f", window_us)) window_us = 5.0;
        if (!$value$plusargs("trace_every=%d", trace_every)) trace_every = 0;
        if (trace_every > 0 && !$value$plusargs("trace=%s", trace_path)) $fatal(1, "+trace= is missing");

        dut.load(params_path);
        dut.prepare(seed, with_noise);
        idark_a = idark_pa * 1e-12;

        events_file = $fopen(events_path, "r");
        peaks_file = $fopen(peaks_path, "w");
        hits_file = $fopen(hits_path, "w");
        if (events_file == 0 || peaks_file == 0 || hits_file == 0) $fatal(1, "cannot open the event, peak or hit file");
        if (trace_every > 0) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) $fatal(1, "cannot open %s", trace_path);
        end

        next_time = -1.0;
        if ($fgets(line, events_file) != 0) begin
            count = $sscanf(line, "%f %f", next_time, next_charge);
            if (count != 2) $fatal(1, "bad event line: %s", line);
        end

        stop_step = longint'(stop_us * 1e-6 / STEP_S);
        open_until = -1.0;
        was_high = 1'b0;
        rise_us = 0.0;
        sum = 0.0;
        sum_square = 0.0;
        samples = 0;
        for (step = 0; step < stop_step; step++) begin
            time_us = real'(step) * STEP_S * 1e6;

            // events that fall in this step
            charge_e = 0.0;
            while (next_time >= 0.0 && next_time < time_us + STEP_S * 1e6) begin
                if (open_until >= 0.0) $fatal(1, "event at %f us lands in the window of the one at %f us", next_time, open_time);
                charge_e += next_charge;
                open_time = next_time;
                open_charge = next_charge;
                open_until = next_time + window_us;
                resting = out_sh;
                top = out_sh;
                next_time = -1.0;
                if ($fgets(line, events_file) != 0) begin
                    count = $sscanf(line, "%f %f", next_time, next_charge);
                    if (count != 2) $fatal(1, "bad event line: %s", line);
                    if (next_time <= open_time) $fatal(1, "events must be in time order: %s", line);
                end
            end

            tick = 1'b1;
            #5;
            tick = 1'b0;
            #5;

            // peak of the open window
            if (open_until >= 0.0) begin
                if (out_sh > top) top = out_sh;
                if (time_us >= open_until) begin
                    $fdisplay(peaks_file, "%.6f %.3f %.9e", open_time, open_charge, top - resting);
                    open_until = -1.0;
                end
            end

            // hit edges
            if (hit && !was_high) rise_us = time_us;
            if (!hit && was_high) $fdisplay(hits_file, "%.6f %.6f", rise_us, time_us);
            was_high = hit;

            if (time_us >= stats_from_us) begin
                sum += out_sh;
                sum_square += out_sh * out_sh;
                samples++;
            end
            if (trace_every > 0 && step % longint'(trace_every) == 0)
                $fdisplay(trace_file, "%.6f %.9e %0d", time_us, out_sh, hit);
        end

        if (open_until >= 0.0) $fatal(1, "the run ends inside the window of the event at %f us", open_time);
        if (next_time >= 0.0) $fatal(1, "events after the end of the run, from %f us", next_time);
        if (was_high) $fdisplay(hits_file, "%.6f -1", rise_us);
        if (samples > 0)
            $display("mean_v = %.9e\nrms_v = %.9e", sum / samples,
                     $sqrt(sum_square / samples - (sum / samples) * (sum / samples)));
        $fclose(peaks_file);
        $fclose(hits_file);
        if (trace_every > 0) $fclose(trace_file);
        $finish;
    end

endmodule
