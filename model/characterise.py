#!/usr/bin/env python3
"""Command bench `model`: block simulations at one corner, the model's parameters, and its figures.

Runs under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER.
"""

import os
import pathlib
import sys

import channel_model as model
from printed import FigureError

TYPICAL = "tt_1v80_27C"
EXTRA_SOURCE = 100e3
STEP_TIME = 4.01e-6
CURVE_READ_AFTER = 0.51e-6
DARK = 200e-12
LARGE_CHARGE = 20000
BENCHES = model.ROOT / "benches"

# Held hysteresis of the comparator: the rise of the rising trip at a fall of
# hit and its time constant, read at tt on the comparator alone (rising trip on
# a slow ramp with the hold node set to its value at each delay). The same
# figures serve every corner; at ff_1v98_0C_rclow they read 10.1 mV and 0.85 us.
TRIP_HOLD_MV = 10.8
TAU_HOLD_US = 1.1


def shaper_step(header, netlist, folder, name, source, pre_rest, step_v):
    """Time and out_sh of the shaper alone for a falling step of STEP_V behind SOURCE ohm."""
    deck = model.spice_deck(BENCHES / "shaper_step.sp", header, netlist,
                            {"rsource": f"{source:.6g}", "pre_v": f"{pre_rest:.6g}", "step_v": f"{step_v:.6g}"})
    log = model.run_spice(deck, folder / name, name)
    time, out_sh = model.read_wave(folder / name / "shaper_step.txt")
    return time, out_sh, model.figure(log, "baseline_v")


def blocks(header, netlist, folder):
    """Run the block decks; the parameter values, the shaped curve and the transistors' figures."""
    values = {}

    # preamplifier alone, unloaded
    log = model.run_spice(model.spice_deck(BENCHES / "core_alone.sp", header, netlist), folder, "core_alone")
    decay_us = model.figure(log, "decay_us")
    if not 20 < decay_us < 5000:
        raise model.ModelError(f"reset decay of {decay_us} us")
    values["tau_r_s"] = decay_us * 1e-6
    r_out = model.figure(log, "rout_ohm")
    pre_rest = model.figure(log, "pre_rest_v")
    undo_decay = pow(2.718281828459045, CURVE_READ_AFTER / values["tau_r_s"])
    steps = [(q, model.figure(log, f"step_v_{q}") * undo_decay) for q in model.CURVE_CHARGES]
    if any(v <= 0 for _, v in steps):
        raise model.ModelError(f"pre_out does not fall for every charge: {steps}")

    # shaper alone, through the preamplifier's output resistance and through more
    step_v = steps[0][1]
    runs = []
    for index, source in enumerate([r_out, r_out + EXTRA_SOURCE]):
        time, out_sh, values["baseline_v"] = shaper_step(header, netlist, folder, f"shaper_step_{index}",
                                                         source, pre_rest, step_v)
        runs.append((time, out_sh, step_v, source))
    fit = model.fit_shaper(runs, STEP_TIME)
    if fit["residual"] > 0.03:
        raise model.ModelError(f"two real poles leave {fit['residual']:.2%} of the peak unexplained")
    values.update({name: fit[name] for name in ("shaper_gain", "tau_i_s", "tau_d_s")})

    # Shaper driven by the preamplifier's own step at each charge. The model's
    # shaper is linear, so its curve is the shaped peak referred back through
    # the small-signal gain: both blocks' compression is then in the curve.
    peaks = [model.step_peak(runs[0][0], runs[0][1], STEP_TIME)]
    for q, volts in steps[1:]:
        time, out_sh, _ = shaper_step(header, netlist, folder, f"shaper_curve_{q}", r_out, pre_rest, volts)
        peaks.append(model.step_peak(time, out_sh, STEP_TIME))
    curve = [(q, step_v * peak / peaks[0]) for (q, _), peak in zip(steps, peaks)]
    if any(later <= earlier for (_, earlier), (_, later) in zip(curve, curve[1:])) or peaks[0] <= 0:
        raise model.ModelError(f"the shaped peak does not rise with the charge: {peaks}")

    # comparator alone on a slow ramp; the deck includes the channel's bench values
    log = model.run_spice(model.spice_deck(BENCHES / "hysteresis.sp", header, netlist), folder, "comparator")
    ramp_rise_v = model.figure(log, "rise_trip_v")
    values["trip_fall_v"] = model.figure(log, "fall_trip_v")
    values["trip_hold_v"] = TRIP_HOLD_MV * 1e-3
    values["tau_hold_s"] = TAU_HOLD_US * 1e-6

    # channel: 1000 e transient and .noise, 20000 e transient, threshold search
    log = model.run_spice(model.spice_deck(BENCHES / "noise.sp", header, netlist), folder, "channel")
    transistors = {"mv_per_ke": model.figure(log, "peak_mv_per_ke")}
    enc_rms_e = model.figure(log, "enc_rms_e")
    values["noise_rms_v"] = enc_rms_e * transistors["mv_per_ke"] * 1e-6
    deck = model.spice_deck(BENCHES / "gain.sp", header, netlist, {"qe": str(LARGE_CHARGE)})
    # the gain bench prints its peak in mV under a name per 1000 e, whatever the charge
    transistors["mv_20ke"] = model.figure(model.run_spice(deck, folder, "channel_20ke"), "peak_mv_per_ke")
    log = model.run_spice(model.spice_deck(BENCHES / "threshold.sp", header, netlist), folder, "threshold")
    transistors["threshold_e"] = model.figure(log, "threshold_e")
    if not 2 < transistors["threshold_e"] < 998:
        raise model.ModelError(f"the threshold search ends at {transistors['threshold_e']} e, at an end of its range")

    report = {"rout_ohm": r_out, "fit_residual_pct": fit["residual"] * 100, "fitted_gain": fit["fitted_gain"],
              "tau_i_extra_us": fit["tau_i_all_s"][1] * 1e6, "fit_delay_ns": fit["delay_s"] * 1e9,
              "shaper_compression_20ke_pct": 100 * (1 - peaks[-1] / steps[-1][1] * steps[0][1] / peaks[0]),
              "ramp_rise_trip_v": ramp_rise_v}
    values["trip_rise_v"] = ramp_rise_v
    return values, curve, transistors, report


def error_pct(model_value, transistor_value):
    return abs(model_value - transistor_value) / transistor_value * 100


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"{missing} is not set; this bench runs under signoff", file=sys.stderr)
        return 2

    try:
        values, curve, transistors, report = blocks(header, netlist, folder)
        params = folder / "model.params"
        note = f"channel model at {corner}, from the block simulations in {folder}"
        model.write_params(params, values, curve, note)
        binary = model.build(folder / "build")

        # The rising trip is where the model fires at the charge that the
        # channel's own threshold search finds, so it holds the comparator's
        # overdrive on a shaped pulse, which the slow ramp does not show.
        peaks, _ = model.run(binary, params, [(20.0, transistors["threshold_e"])], folder / "trip", noise=False)
        values["trip_rise_v"] = values["baseline_v"] + peaks[0][2]
        if values["trip_rise_v"] <= values["trip_fall_v"]:
            raise model.ModelError(f"the rising trip {values['trip_rise_v']} V lies below the falling trip")
        model.write_params(params, values, curve, note + ", the rising trip from the threshold search")
        model_threshold_e = model.threshold(binary, params, folder / "threshold")

        # gain at 1000 e and at 20000 e, no noise
        peaks, _ = model.run(binary, params, [(20.0, 1000.0), (2020.0, float(LARGE_CHARGE))], folder / "gain",
                             noise=False)
        model_mv = peaks[0][2] * 1e3
        model_mv_20ke = peaks[1][2] * 1e3
        volts_per_e = peaks[0][2] / 1000.0

        for name, value in report.items():
            print(f"{name} = {value:.6g}")
        print(f"overdrive_mv = {(values['trip_rise_v'] - report['ramp_rise_trip_v']) * 1e3:.4g}")
        for name in model.NAMES:
            print(f"{name} = {values[name]:.6g}")
        print(f"transistor_mv_per_ke = {transistors['mv_per_ke']:.6g}")
        print(f"model_mv_per_ke = {model_mv:.6g}")
        print(f"gain_error_pct = {error_pct(model_mv, transistors['mv_per_ke']):.4f}")
        print(f"transistor_mv_20ke = {transistors['mv_20ke']:.6g}")
        print(f"model_mv_20ke = {model_mv_20ke:.6g}")
        print(f"gain_error_20ke_pct = {error_pct(model_mv_20ke, transistors['mv_20ke']):.4f}")
        print(f"threshold_e = {transistors['threshold_e']:.6g}")
        print(f"model_threshold_e = {model_threshold_e:.6g}")
        print(f"threshold_error_pct = {error_pct(model_threshold_e, transistors['threshold_e']):.4f}")

        if corner == TYPICAL:
            rms = model.noise_rms(binary, params, folder / "noise", seed=1)
            print(f"enc_fwhm_e = {2.355 * rms / volts_per_e:.2f}")
            rms = model.noise_rms(binary, params, folder / "noise_dark", seed=2, idark=DARK)
            print(f"enc_dark_fwhm_e = {2.355 * rms / volts_per_e:.2f}")

            detected, stray, seconds = model.efficiency(binary, params, folder / "efficiency", 700.0)
            print(f"efficiency_pulses = {model.EFFICIENCY_PULSES}")
            print(f"efficiency_stray_hits = {stray}")
            print(f"stray_hit_rate_khz = {stray / seconds * 1e-3:.3f}")
            print(f"efficiency_700e_pct = {100.0 * detected / model.EFFICIENCY_PULSES:.2f}")
    except (model.ModelError, FigureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
