#!/usr/bin/env python3
"""Command bench `model`: block simulations at one corner, the model's parameters, and its figures.

Runs under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER.
"""

import os
import pathlib
import sys

import channel_model as model

TYPICAL = "tt_1v80_27C"
EXTRA_SOURCE = 100e3
STEP_TIME = 4.01e-6
CURVE_READ_AFTER = 0.51e-6
DARK = 200e-12
EFFICIENCY_PULSES = 2000
EFFICIENCY_CHARGE = 700.0
EFFICIENCY_SPACING_US = 100.0
HIT_WINDOW_US = 3.0


def blocks(header, netlist, folder):
    """Run the block decks; the parameter values, the step curve and the transistors' gain."""
    benches = model.ROOT / "benches"
    values = {}

    # preamplifier alone, unloaded
    log = model.run_spice(model.spice_deck(benches / "core_alone.sp", header, netlist), folder, "core_alone")
    decay_us = model.figure(log, "decay_us")
    if not 20 < decay_us < 5000:
        raise model.ModelError(f"reset decay of {decay_us} us")
    values["tau_r_s"] = decay_us * 1e-6
    r_out = model.figure(log, "rout_ohm")
    pre_rest = model.figure(log, "pre_rest_v")
    undo_decay = pow(2.718281828459045, CURVE_READ_AFTER / values["tau_r_s"])
    curve = [(q, model.figure(log, f"step_v_{q}") * undo_decay) for q in model.CURVE_CHARGES]
    if any(v <= 0 for _, v in curve):
        raise model.ModelError(f"pre_out does not fall for every charge: {curve}")

    # shaper alone, through the preamplifier's output resistance and through more
    step_v = curve[0][1]
    runs = []
    for index, source in enumerate([r_out, r_out + EXTRA_SOURCE]):
        name = f"shaper_step_{index}"
        deck = model.spice_deck(benches / "shaper_step.sp", header, netlist,
                                {"rsource": f"{source:.6g}", "pre_v": f"{pre_rest:.6g}", "step_v": f"{step_v:.6g}"})
        log = model.run_spice(deck, folder / name, name)
        time, out_sh = model.read_wave(folder / name / "shaper_step.txt")
        runs.append((time, out_sh, step_v, source))
        values["baseline_v"] = model.figure(log, "baseline_v")
    fit = model.fit_shaper(runs, STEP_TIME)
    if fit["residual"] > 0.03:
        raise model.ModelError(f"two real poles leave {fit['residual']:.2%} of the peak unexplained")
    values.update({name: fit[name] for name in ("shaper_gain", "tau_i_s", "tau_d_s")})

    # comparator alone on a slow ramp
    log = model.run_spice(model.spice_deck(benches / "hysteresis.sp", header, netlist), folder, "comparator")
    values["trip_rise_v"] = model.figure(log, "rise_trip_v")
    values["trip_fall_v"] = model.figure(log, "fall_trip_v")

    # channel: 1000 e transient and .noise, the figures the model is held to
    log = model.run_spice(model.spice_deck(benches / "noise.sp", header, netlist), folder, "channel")
    transistor_mv = model.figure(log, "peak_mv_per_ke")
    enc_rms_e = model.figure(log, "enc_rms_e")
    values["noise_rms_v"] = enc_rms_e * transistor_mv * 1e-6

    report = {"rout_ohm": r_out, "fit_residual_pct": fit["residual"] * 100, "fitted_gain": fit["fitted_gain"],
              "tau_i_extra_us": fit["tau_i_all_s"][1] * 1e6, "fit_delay_ns": fit["delay_s"] * 1e9}
    return values, curve, transistor_mv, report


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
        values, curve, transistor_mv, report = blocks(header, netlist, folder)
        params = folder / "model.params"
        model.write_params(params, values, curve, f"channel model at {corner}, from the block simulations in {folder}")
        binary = model.build(folder / "build")

        # gain at 1000 e, no noise
        peaks, _ = model.run(binary, params, [(20.0, 1000.0)], folder / "gain", noise=False)
        model_mv = peaks[0][2] * 1e3
        volts_per_e = peaks[0][2] / 1000.0

        for name, value in report.items():
            print(f"{name} = {value:.6g}")
        for name in model.NAMES:
            print(f"{name} = {values[name]:.6g}")
        print(f"transistor_mv_per_ke = {transistor_mv:.6g}")
        print(f"model_mv_per_ke = {model_mv:.6g}")
        print(f"gain_error_pct = {abs(model_mv - transistor_mv) / transistor_mv * 100:.4f}")

        if corner == TYPICAL:
            rms = model.noise_rms(binary, params, folder / "noise", seed=1)
            print(f"enc_fwhm_e = {2.355 * rms / volts_per_e:.2f}")
            rms = model.noise_rms(binary, params, folder / "noise_dark", seed=2, idark=DARK)
            print(f"enc_dark_fwhm_e = {2.355 * rms / volts_per_e:.2f}")

            times = [20.0 + k * EFFICIENCY_SPACING_US for k in range(EFFICIENCY_PULSES)]
            _, hits = model.run(binary, params, [(t, EFFICIENCY_CHARGE) for t in times], folder / "efficiency",
                                seed=3, idark=DARK)
            detected, stray = model.count_hits(times, [rise for rise, _ in hits], HIT_WINDOW_US)
            print(f"efficiency_pulses = {EFFICIENCY_PULSES}")
            print(f"efficiency_stray_hits = {stray}")
            print(f"stray_hit_rate_khz = {stray / (times[-1] + HIT_WINDOW_US) * 1e3:.3f}")
            print(f"efficiency_700e_pct = {100.0 * detected / EFFICIENCY_PULSES:.2f}")
    except model.ModelError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
