// Real-number model of the PET readout channel, for chip-level simulation.
// The preamplifier integrates each charge event onto a charge state that the
// reset loop drains with tau_r, and the shaper's input falls by the measured
// large-signal curve at that charge, which holds the compression of the
// preamplifier and of the shaper. The shaper is the fitted pair of real poles,
// A s tau_d / ((1 + s tau_d)(1 + s tau_i)), with tau_i taken through the
// preamplifier's output resistance, and the comparator sets hit above its
// rising trip and clears it below its falling trip. After each fall of hit the
// rising trip is held higher by hold exp(-(t - t_fall) / tau_hold). Every
// number comes from the parameter file that the block simulations of one
// corner write.
//
// The model steps on the tick input, one STEP_S apart. Each pole is updated by
// its exact response to an input held over the step, so a step input is exact
// at every tick.

module channel_model #(
    parameter real STEP_S = 10e-9
) (
    input  logic tick,
    input  real  charge_e,     // charge arriving in this step, electrons
    input  real  idark_a,      // dark current, nulled by an equal inull
    output real  out_sh,       // volts
    output logic hit
);

    timeunit 1ns;
    timeprecision 1ns;

    localparam real ELECTRON = 1.602177e-19;
    localparam int  CURVE_MAX = 16;

    // parameters of the corner
    real tau_r, tau_i, tau_d, shaper_gain;
    real baseline, trip_rise, trip_fall, noise_rms;
    real hold, tau_hold;
    real curve_q[CURVE_MAX];
    real curve_v[CURVE_MAX];
    int  curve_points;
    int  noise_on;
    longint unsigned random_state;

    // state
    real q_pre;          // charge held by the preamplifier, electrons
    real v_pre;          // fall at the shaper's input, volts
    real lag_i, lag_d;   // the two poles' outputs
    real extra;          // rise of the rising trip at the next step, volts
    real decay_r, decay_i, decay_d, decay_hold, pole_gain, noise_drive;

    // fall at the shaper's input for a held charge, from the curve
    function automatic real preamp_fall(input real q);
        int k;
        real magnitude, fall;
        magnitude = q < 0.0 ? -q : q;
        k = 1;
        while (k < curve_points - 1 && magnitude > curve_q[k]) k++;
        fall = curve_v[k - 1] + (curve_v[k] - curve_v[k - 1])
               * (magnitude - curve_q[k - 1]) / (curve_q[k] - curve_q[k - 1]);
        return q < 0.0 ? -fall : fall;
    endfunction

    // xorshift64* with Box-Muller, so a seed gives the same noise on any host
    function automatic real uniform();
        random_state ^= random_state >> 12;
        random_state ^= random_state << 25;
        random_state ^= random_state >> 27;
        return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // parameter file
    task automatic load(input string path);
        int file, count;
        string line, name;
        real value, volts;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
        curve_points = 1;
        curve_q[0] = 0.0;
        curve_v[0] = 0.0;
        tau_r = -1.0; tau_i = -1.0; tau_d = -1.0; shaper_gain = -1.0;
        baseline = -1.0; trip_rise = -1.0; trip_fall = -1.0; noise_rms = -1.0;
        hold = -1.0; tau_hold = -1.0;
        while ($fgets(line, file) != 0) begin
            if (line.len() < 2 || line[0] == "#") continue;
            void'($sscanf(line, "%s", name));
            if (name == "curve") begin
                count = $sscanf(line, "%s %f %f", name, value, volts);
                if (count != 3 || curve_points == CURVE_MAX) $fatal(1, "bad curve line: %s", line);
                if (value <= curve_q[curve_points - 1]) $fatal(1, "curve charges must rise: %s", line);
                curve_q[curve_points] = value;
                curve_v[curve_points] = volts;
                curve_points++;
            end else begin
                count = $sscanf(line, "%s %f", name, value);
                if (count != 2) $fatal(1, "bad line in the parameter file: %s", line);
                case (name)
                    "tau_r_s":     tau_r = value;
                    "tau_i_s":     tau_i = value;
                    "tau_d_s":     tau_d = value;
                    "shaper_gain": shaper_gain = value;
                    "baseline_v":  baseline = value;
                    "trip_rise_v": trip_rise = value;
                    "trip_fall_v": trip_fall = value;
                    "noise_rms_v": noise_rms = value;
                    "trip_hold_v": hold = value;
                    "tau_hold_s":  tau_hold = value;
                    default: ;
                endcase
            end
        end
        $fclose(file);
        if (curve_points < 3 || tau_r <= 0.0 || tau_i <= 0.0 || tau_d <= 0.0 || shaper_gain <= 0.0
            || baseline <= 0.0 || trip_rise <= 0.0 || trip_fall <= 0.0 || noise_rms < 0.0
            || hold < 0.0 || tau_hold < 0.0)
            $fatal(1, "the parameter file %s lacks a parameter", path);
        if (hold > 0.0 && tau_hold == 0.0) $fatal(1, "trip_hold_v is above zero with tau_hold_s at zero");
        if (tau_i == tau_d) $fatal(1, "tau_i equals tau_d; the two-pole form needs them apart");
    endtask

    // set-up: discrete poles and the white noise that gives noise_rms at out_sh
    task automatic prepare(input longint unsigned seed, input int with_noise);
        real variance;
        random_state = seed == 0 ? 64'h9E3779B97F4A7C15 : seed;
        noise_on = with_noise;
        decay_r = $exp(-STEP_S / tau_r);
        decay_i = $exp(-STEP_S / tau_i);
        decay_d = $exp(-STEP_S / tau_d);
        decay_hold = tau_hold > 0.0 ? $exp(-STEP_S / tau_hold) : 0.0;
        pole_gain = shaper_gain * tau_d / (tau_d - tau_i);

        // output variance for unit white noise held over each step, summed
        // over the impulse response of the two discrete poles
        variance = pole_gain * pole_gain * (
              (1.0 - decay_i) * (1.0 - decay_i) / (1.0 - decay_i * decay_i)
            + (1.0 - decay_d) * (1.0 - decay_d) / (1.0 - decay_d * decay_d)
            - 2.0 * (1.0 - decay_i) * (1.0 - decay_d) / (1.0 - decay_i * decay_d));
        noise_drive = noise_rms / $sqrt(variance);

        q_pre = 0.0;
        v_pre = 0.0;
        lag_i = 0.0;
        lag_d = 0.0;
        extra = 0.0;
        out_sh = baseline;
        hit = 1'b0;
    endtask

    // one step
    always @(posedge tick) begin
        real shot, charge, fall, drive, next_i, next_d, shaped;

        // preamplifier: events, the shot noise of the dark and nulling
        // currents (2qI each, independent), and the reset decay
        shot = 0.0;
        if (noise_on != 0 && idark_a > 0.0)
            shot = $sqrt(idark_a * STEP_S / ELECTRON) * (gaussian() - gaussian());
        charge = q_pre * decay_r + charge_e + shot;
        fall = preamp_fall(charge);

        // shaper, with the series noise of the channel referred to its input
        drive = fall;
        if (noise_on != 0) drive += noise_drive * gaussian();
        next_i = decay_i * lag_i + (1.0 - decay_i) * drive;
        next_d = decay_d * lag_d + (1.0 - decay_d) * drive;
        shaped = baseline + pole_gain * (next_i - next_d);

        q_pre <= charge;
        v_pre <= fall;
        lag_i <= next_i;
        lag_d <= next_d;
        out_sh <= shaped;

        // comparator
        // While hit is high the extra is kept at its value one step after a
        // fall, so the first step with hit low compares against
        // trip_rise + hold exp(-STEP_S / tau_hold).
        if (hit) begin
            hit <= shaped > trip_fall;
            extra <= hold * decay_hold;
        end else begin
            hit <= shaped > trip_rise + extra;
            extra <= extra * decay_hold;
        end
    end

endmodule
