#!/usr/bin/env python3
"""Records of the channel's curves: noise against detector capacitance, the BGO
pulse against a step, gain linearity and hit efficiency.

noise COMMIT CSV PNG CDET_PF=FOLDER ...
bgo COMMIT CSV PNG CORNER=FOLDER ...
linearity COMMIT CSV PNG BUILD CORNER:CHARGE_E=FOLDER ... [--model CORNER=PARAMS ...]
efficiency COMMIT CSV PNG BUILD MODEL_FOLDER

Each FOLDER is the --out folder of one `signoff sim` run of one point, and
MODEL_FOLDER that of the model bench at tt_1v80_27C. A point whose run printed
no figure is written as failed, and the command then exits 1.
"""

import csv
import math
import pathlib
import re
import statistics
import sys

from printed import FigureError, figures as printed_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent

# A 16-Channel Charge Sensitive Amplifier IC for a PIN Photodiode Array Based PET
# Detector Module, section 4, Table 1: noise against capacitance at 1 us peaking
REFERENCE_LINE = (173.0, 13.0)

NOISE_FIT_FROM_PF = 1.0
LINEARITY_CHARGES = list(range(0, 20001, 500))
LINEARITY_SPACING_US = 2000.0
EFFICIENCY_CHARGES = list(range(0, 1001, 50))
S_CURVE_FROM = 0.025
S_CURVE_TO = 0.975
FIRST_EVENT_US = 100.0
MODEL_FIGURES = ["threshold_e", "model_threshold_e", "efficiency_700e_pct"]


class RecordError(ValueError):
    pass


# reading runs

def run_log(folder, bench, name="run.log"):
    """The log of the one run of BENCH under a signoff --out folder (command.log for a command bench)."""
    runs = sorted((pathlib.Path(folder) / "spec" / bench).glob(f"*/{name}"))
    if not runs:
        raise RecordError(f"no run of {bench} under {folder}")
    if len(runs) > 1:
        raise RecordError(f"{len(runs)} runs of {bench} under {folder}, expected one")
    return runs[0]


def read_point(folder, bench, names, log="run.log"):
    """(figures, None) for a run that printed every name, else (None, reason)."""
    try:
        path = run_log(folder, bench, log)
        return printed_figures(path.read_text(errors="replace"), names), None
    except (RecordError, FigureError, OSError) as error:
        return None, str(error)


def split_pairs(arguments):
    pairs = []
    for argument in arguments:
        key, separator, value = argument.partition("=")
        if not separator or not key or not value:
            raise RecordError(f"expected KEY=VALUE, got {argument!r}")
        pairs.append((key, value))
    return pairs


def capacitance_pf(text):
    """A SPICE capacitance (0, 1p, 500f) in pF."""
    scale = {"": 1e12, "f": 1e-3, "p": 1.0, "n": 1e3}
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e-?\d+)?)([fpn]?)", text.strip().lower())
    if not match:
        raise RecordError(f"capacitance {text!r} is not a number with f, p or n")
    return float(match.group(1)) * scale[match.group(2)]


# fits

def line_fit(x, y):
    """Least-squares (intercept, slope) of y against x."""
    x = [float(value) for value in x]
    y = [float(value) for value in y]
    if len(x) != len(y) or len(x) < 2 or len(set(x)) < 2:
        raise RecordError(f"a line needs two distinct points, got {len(set(x))}")
    mean_x = sum(x) / len(x)
    mean_y = sum(y) / len(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    return mean_y - slope * mean_x, slope


def nonlinearity(charges, peaks):
    """Least-squares line through every point, and each point's deviation from it
    in percent of the peak at the largest charge. Returns (intercept, slope,
    deviations, index of the largest)."""
    intercept, slope = line_fit(charges, peaks)
    top = peaks[max(range(len(charges)), key=lambda index: charges[index])]
    if top <= 0:
        raise RecordError(f"the peak at the largest charge is {top}, not positive")
    deviations = [100 * (peak - (intercept + slope * charge)) / top for charge, peak in zip(charges, peaks)]
    worst = max(range(len(deviations)), key=lambda index: abs(deviations[index]))
    return intercept, slope, deviations, worst


def s_curve(charges, detected, pulses, fit_from=S_CURVE_FROM, fit_to=S_CURVE_TO):
    """Weighted probit fit of efficiency against charge: (50% point, width sigma).

    Stray hits give a floor (a noise hit inside the window of a small pulse) and
    a ceiling (a pulse that arrives while hit is high) that are not part of the
    S-curve, and they would widen the fit, so it takes only the points with a
    share detected from fit_from to fit_to.
    """
    normal = statistics.NormalDist()
    rows = []
    for charge, hits, count in zip(charges, detected, pulses):
        if count <= 0 or hits < 0 or hits > count:
            raise RecordError(f"{hits} detected of {count} pulses at {charge} e")
        if 0 < hits < count and fit_from <= hits / count <= fit_to:
            share = hits / count
            z = normal.inv_cdf(share)
            weight = count * normal.pdf(z) ** 2 / (share * (1 - share))
            rows.append((charge, z, weight))
    if len(rows) < 2 or len({row[0] for row in rows}) < 2:
        raise RecordError(f"the S-curve has fewer than two points from {fit_from:.1%} to {fit_to:.1%} detected")
    total = sum(row[2] for row in rows)
    mean_q = sum(q * w for q, _, w in rows) / total
    mean_z = sum(z * w for _, z, w in rows) / total
    spread = sum(w * (q - mean_q) ** 2 for q, _, w in rows)
    slope = sum(w * (q - mean_q) * (z - mean_z) for q, z, w in rows) / spread
    if slope <= 0:
        raise RecordError("efficiency falls with charge")
    return mean_q - mean_z / slope, 1 / slope


def hit_rate(hits, seconds):
    """Rate in hits per second, and the one-sided 95% upper bound (Poisson)."""
    if seconds <= 0 or hits < 0:
        raise RecordError(f"{hits} hits in {seconds} s")
    # the 95% bound is the mean whose chance of at most `hits` is 5%
    low, high = 0.0, hits + 10 * math.sqrt(hits + 1) + 10
    for _ in range(100):
        middle = (low + high) / 2
        # terms in logs, because middle ** k overflows beyond a few hundred hits
        chance = math.fsum(math.exp(k * math.log(middle) - middle - math.lgamma(k + 1)) for k in range(hits + 1))
        low, high = (middle, high) if chance > 0.05 else (low, middle)
    return hits / seconds, high / seconds


# model runs

def linearity_events(charges):
    return [(FIRST_EVENT_US + LINEARITY_SPACING_US * index, float(charge)) for index, charge in enumerate(charges)]


def model_peaks(model, binary, params, folder, charges):
    """The model's noiseless shaped peak in mV for each charge, one event each."""
    events = linearity_events(charges)
    peaks, _ = model.run(binary, str(pathlib.Path(params).resolve()), events, str(folder), seed=1, idark=0.0, noise=False)
    if len(peaks) != len(events):
        raise RecordError(f"the model gave {len(peaks)} peaks for {len(events)} events")
    result = []
    for (time_us, charge), (peak_time, peak_charge, peak_v) in zip(events, peaks):
        if abs(peak_time - time_us) > 1e-3 or abs(peak_charge - charge) > 1e-6:
            raise RecordError(f"peak at {peak_time} us, {peak_charge} e does not match the event at {time_us} us")
        result.append(1e3 * peak_v)
    return result


def model_efficiency(model, binary, params, folder, charge):
    """(detected, stray hits, seconds run) by the model's own definition of hit efficiency."""
    detected, stray, seconds = model.efficiency(binary, str(pathlib.Path(params).resolve()), str(folder), charge)
    if not 0 <= detected <= model.EFFICIENCY_PULSES or stray < 0 or seconds <= 0:
        raise RecordError(f"{detected} detected and {stray} stray for {model.EFFICIENCY_PULSES} pulses in {seconds} s")
    return detected, stray, seconds


def load_model():
    sys.path.insert(0, str(ROOT / "model"))
    try:
        import channel_model
    except ImportError as error:
        raise RecordError(f"the model cannot be imported from model/: {error}")
    return channel_model


# output

def write_csv(path, header, columns, rows):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def per_ke(peak, charge):
    return number(1000 * peak / charge, 5) if charge else ""


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def small_figure(plt, title):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    return figure, axes


def legend(axes, size):
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=size)


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Software": "tools/curves.py"})


# records

def noise_record(commit, csv_path, png_path, points):
    """points: [(cdet text, folder)]. Fits the points from 1 pF up, as the
    reference design fits its own from the trace's capacitance up."""
    rows = []
    for text, folder in points:
        cdet = capacitance_pf(text)
        figures, failure = read_point(folder, "noise", ["enc_rms_e", "enc_fwhm_e"])
        rows.append((cdet, figures, failure))
    rows.sort(key=lambda row: row[0])
    fitted = [(cdet, figures["enc_fwhm_e"]) for cdet, figures, _ in rows
              if figures and cdet >= NOISE_FIT_FROM_PF]
    fit, fit_failure = None, None
    try:
        fit = line_fit([cdet for cdet, _ in fitted], [fwhm for _, fwhm in fitted])
    except RecordError as error:
        fit_failure = str(error)
    header = [f"Generated by tools/curves.py noise (make noise-cdet) on commit {commit}; do not edit.",
              "noise at tt_1v80_27C from the noise bench, an estimate from .noise; no dark current"]
    if fit:
        header.append(f"fit over the points from {NOISE_FIT_FROM_PF:g} pF: {fit[0]:.1f} + {fit[1]:.2f} C e fwhm (C in pF)")
    else:
        header.append(f"fit failed: {fit_failure}")
    table = []
    for cdet, figures, failure in rows:
        line = fit[0] + fit[1] * cdet if fit else None
        if figures:
            table.append([f"{cdet:g}", number(figures["enc_rms_e"]), number(figures["enc_fwhm_e"]),
                          "yes" if cdet >= NOISE_FIT_FROM_PF else "no", number(line), "ok"])
        else:
            table.append([f"{cdet:g}", "", "", "no", number(line), f"failed: {failure}"])
    write_csv(csv_path, header, ["cdet_pf", "enc_rms_e", "enc_fwhm_e", "in_fit", "fit_fwhm_e", "status"], table)

    plt = pyplot()
    figure, axes = small_figure(plt, "Noise against detector capacitance, tt_1v80_27C")
    good = [(cdet, figures["enc_fwhm_e"]) for cdet, figures, _ in rows if figures]
    axes.plot([c for c, _ in good], [n for _, n in good], "o", color="C0", label="transistors (.noise)")
    for cdet, _, failure in rows:
        if failure:
            axes.axvline(cdet, color="C3", linestyle=":", label=f"{cdet:g} pF failed")
    span = [0, max([cdet for cdet, _, _ in rows] + [10])]
    if fit:
        axes.plot(span, [fit[0] + fit[1] * c for c in span], "-", color="C0",
                  label=f"fit {fit[0]:.0f} + {fit[1]:.1f} C")
    axes.plot(span, [REFERENCE_LINE[0] + REFERENCE_LINE[1] * c for c in span], "--", color="0.5",
              label="reference design, Table 1, 1 us")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("noise (e fwhm)")
    axes.set_ylim(bottom=0)
    legend(axes, 7)
    save(figure, png_path, f"make noise-cdet, commit {commit}")
    plt.close(figure)

    failures = [f"{cdet:g} pF: {failure}" for cdet, _, failure in rows if failure]
    if fit_failure:
        failures.append(f"fit: {fit_failure}")
    return fit, failures


BGO_FIGURES = ["step_peak_mv", "bgo_peak_mv", "deficit_pct", "step_peaking_us", "bgo_peaking_us", "bgo_charge_e"]


def read_waveform(path):
    times, volts = [], []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2:
            times.append(float(fields[0]))
            volts.append(float(fields[1]))
    if len(times) < 2:
        raise RecordError(f"{path} holds no waveform")
    return times, volts


def bgo_record(commit, csv_path, png_path, points):
    rows = []
    for corner, folder in points:
        figures, failure = read_point(folder, "bgo", BGO_FIGURES)
        if figures:
            expected = 100 * (1 - figures["bgo_peak_mv"] / figures["step_peak_mv"])
            if abs(expected - figures["deficit_pct"]) > 0.01:
                figures, failure = None, f"deficit_pct {figures['deficit_pct']} does not follow from the peaks ({expected:.4f})"
        rows.append((corner, folder, figures, failure))
    header = [f"Generated by tools/curves.py bgo (make bgo) on commit {commit}; do not edit.",
              "shaped peak for a 300 ns exponential photodiode current against a step of the same charge, transistors"]
    table = []
    for corner, _, figures, failure in rows:
        if figures:
            table.append([corner] + [number(figures[name], 5) for name in BGO_FIGURES] + ["ok"])
        else:
            table.append([corner] + [""] * len(BGO_FIGURES) + [f"failed: {failure}"])
    write_csv(csv_path, header, ["corner"] + BGO_FIGURES + ["status"], table)

    plt = pyplot()
    figure, axes = small_figure(plt, "2000 e as a step and as a 300 ns exponential current")
    for index, (corner, folder, figures, failure) in enumerate(rows):
        if not figures:
            continue
        try:
            log = run_log(folder, "bgo").parent
            for name, style in [("step_out_sh.txt", "-"), ("bgo_out_sh.txt", "--")]:
                times, volts = read_waveform(log / name)
                before = [v for t, v in zip(times, volts) if 5.5e-6 <= t < 6e-6] or volts[:1]
                base = sum(before) / len(before)
                axes.plot([1e6 * t - 6 for t in times], [1e3 * (v - base) for v in volts], style,
                          color=f"C{index}", linewidth=1,
                          label=f"{corner} {'step' if name.startswith('step') else 'BGO'}")
        except (RecordError, OSError, ValueError) as error:
            figures = None
            failure = f"waveform: {error}"
            rows[index] = (corner, folder, None, failure)
    axes.set_xlim(-0.5, 5)
    axes.set_xlabel("time from the pulse (us)")
    axes.set_ylabel("out_sh above its baseline (mV)")
    legend(axes, 6)
    save(figure, png_path, f"make bgo, commit {commit}")
    plt.close(figure)
    return [f"{corner}: {failure}" for corner, _, _, failure in rows if failure]


def linearity_record(commit, csv_path, png_path, build, transistor_points, model_params, model=None):
    """transistor_points: [(corner, charge, folder)]; model_params: {corner: params file}."""
    corners = []
    for corner, _, _ in transistor_points:
        if corner not in corners:
            corners.append(corner)
    for corner in model_params:
        if corner not in corners:
            corners.append(corner)

    transistors = {}
    for corner, charge, folder in transistor_points:
        figures, failure = read_point(folder, "gain", ["peak_mv_per_ke"])
        # the gain bench prints its peak in mV whatever qe is; it is per 1000 e only at 1000 e
        transistors[(corner, charge)] = (figures["peak_mv_per_ke"] if figures else None, failure)

    curves, fits = {}, {}
    binary, model_failure = None, None
    if model_params:
        try:
            model = model or load_model()
            folder = pathlib.Path(build).resolve() / "model"
            folder.mkdir(parents=True, exist_ok=True)
            binary = model.build(str(folder))
        except Exception as error:
            model_failure = f"model build: {error}"
    for corner, params in model_params.items():
        if model_failure:
            curves[corner] = (None, model_failure)
            continue
        try:
            if not pathlib.Path(params).is_file():
                raise RecordError(f"{params} does not exist")
            folder = pathlib.Path(build).resolve() / "model" / corner
            folder.mkdir(parents=True, exist_ok=True)
            peaks = model_peaks(model, binary, params, folder, LINEARITY_CHARGES)
            curves[corner] = (peaks, None)
            fits[corner] = nonlinearity(LINEARITY_CHARGES, peaks)
        except Exception as error:
            curves[corner] = (None, f"model: {error}")

    header = [f"Generated by tools/curves.py linearity (make linearity) on commit {commit}; do not edit.",
              "shaped peak against charge: transistors from the gain bench, the model without noise",
              "model_line_mv is the least-squares line through every model point of the corner; "
              "deviation_pct is from that line in percent of the model's 20000 e peak"]
    for corner in corners:
        if corner in fits:
            intercept, slope, deviations, worst = fits[corner]
            header.append(f"{corner}: line {intercept:.3f} mV + {1e3 * slope:.4f} mV/ke, "
                          f"integral non-linearity {abs(deviations[worst]):.3f}% at {LINEARITY_CHARGES[worst]} e")
        elif corner in curves:
            header.append(f"{corner}: model failed, {curves[corner][1]}")
    table = []
    failures = []
    for corner in corners:
        fit = fits.get(corner)
        peaks, curve_failure = curves.get(corner, (None, None))
        if corner in curves:
            for index, charge in enumerate(LINEARITY_CHARGES):
                if peaks:
                    line = fit[0] + fit[1] * charge
                    table.append([corner, "model", charge, number(peaks[index], 5), per_ke(peaks[index], charge),
                                  number(line, 5), number(fit[2][index], 3), "ok"])
                else:
                    table.append([corner, "model", charge, "", "", "", "", f"failed: {curve_failure}"])
            if curve_failure:
                failures.append(f"{corner} model: {curve_failure}")
        for (point_corner, charge), (peak, failure) in sorted(transistors.items(), key=lambda item: item[0][1]):
            if point_corner != corner:
                continue
            if peak is None:
                table.append([corner, "transistors", charge, "", "", "", "", f"failed: {failure}"])
                failures.append(f"{corner} {charge} e: {failure}")
                continue
            line = fit[0] + fit[1] * charge if fit else None
            top = peaks[LINEARITY_CHARGES.index(max(LINEARITY_CHARGES))] if peaks else None
            deviation = 100 * (peak - line) / top if fit else None
            table.append([corner, "transistors", charge, number(peak, 5), per_ke(peak, charge), number(line, 5),
                          number(deviation, 3), "ok"])
    write_csv(csv_path, header, ["corner", "source", "charge_e", "peak_mv", "mv_per_ke", "model_line_mv",
                                 "deviation_pct", "status"], table)

    plt = pyplot()
    figure, (axes, gain_axes) = plt.subplots(2, 1, figsize=(5.0, 5.0), dpi=100, sharex=True)
    axes.set_title("Shaped peak against charge", fontsize=9)
    failed = []
    for index, corner in enumerate(corners):
        peaks, failure = curves.get(corner, (None, None))
        if peaks:
            axes.plot([q / 1000 for q in LINEARITY_CHARGES], peaks, "-", color=f"C{index}", linewidth=1,
                      label=f"{corner} model")
            gain_axes.plot([q / 1000 for q in LINEARITY_CHARGES[1:]],
                           [1000 * peak / q for q, peak in zip(LINEARITY_CHARGES[1:], peaks[1:])],
                           "-", color=f"C{index}", linewidth=1)
        elif failure:
            failed.append(corner)
        points = sorted((charge, peak) for (point_corner, charge), (peak, _) in transistors.items()
                        if point_corner == corner and peak is not None)
        if points:
            axes.plot([q / 1000 for q, _ in points], [p for _, p in points], "o", color=f"C{index}", markersize=4,
                      label=f"{corner} transistors")
            gain_axes.plot([q / 1000 for q, _ in points], [1000 * p / q for q, p in points], "o",
                           color=f"C{index}", markersize=4)
    if failed:
        axes.text(0.98, 0.04, "model failed at " + ", ".join(failed), transform=axes.transAxes,
                  ha="right", fontsize=6, color="C3")
    for panel in (axes, gain_axes):
        panel.grid(True, alpha=0.3)
    gain_axes.set_xlabel("charge (1000 e)")
    axes.set_ylabel("shaped peak (mV)")
    gain_axes.set_ylabel("peak per 1000 e (mV)")
    legend(axes, 6)
    save(figure, png_path, f"make linearity, commit {commit}")
    plt.close(figure)
    return fits, failures


def efficiency_record(commit, csv_path, png_path, build, model_folder, model=None):
    """S-curve of the model at tt_1v80_27C from the parameters of one model bench run, with the
    thresholds and the row efficiency_700e that the same run printed."""
    bench, bench_failure = read_point(model_folder, "model", MODEL_FIGURES, log="command.log")
    params = None
    if bench:
        params = run_log(model_folder, "model", "command.log").parent / "model.params"

    rows = []
    model_failure = None
    try:
        if bench_failure:
            raise RecordError(bench_failure)
        model = model or load_model()
        if not params.is_file():
            raise RecordError(f"{params} does not exist")
        folder = pathlib.Path(build).resolve() / "model"
        folder.mkdir(parents=True, exist_ok=True)
        binary = model.build(str(folder))
    except Exception as error:
        model_failure = f"model: {error}"
    for charge in EFFICIENCY_CHARGES:
        if model_failure:
            rows.append((charge, None, None, None, model_failure))
            continue
        try:
            folder = pathlib.Path(build).resolve() / "model" / f"charge_{charge}"
            folder.mkdir(parents=True, exist_ok=True)
            rows.append((charge, *model_efficiency(model, binary, params, folder, charge), None))
        except Exception as error:
            rows.append((charge, None, None, None, f"model: {error}"))

    pulses = model.EFFICIENCY_PULSES if model and not model_failure else None
    good = [row for row in rows if row[1] is not None]
    curve, curve_failure = None, None
    try:
        curve = s_curve([row[0] for row in good], [row[1] for row in good], [pulses] * len(good))
    except RecordError as error:
        curve_failure = str(error)
    zero = next((row for row in good if row[0] == 0), None)
    rate = hit_rate(zero[1] + zero[2], zero[3]) if zero else None

    # the record's 700 e point is the row's own run, so the two must agree exactly
    repeat_failure = None
    at_row = next((row for row in good if row[0] == 700), None)
    if bench and at_row and abs(100 * at_row[1] / pulses - bench["efficiency_700e_pct"]) > 0.005:
        repeat_failure = (f"700 e gives {100 * at_row[1] / pulses:.2f}% here and "
                          f"{bench['efficiency_700e_pct']:.2f}% in the model bench")

    header = [f"Generated by tools/curves.py efficiency (make efficiency) on commit {commit}; do not edit."]
    if pulses:
        header.append(f"model at tt_1v80_27C with noise and {1e12 * model.EFFICIENCY_DARK_A:g} pA of nulled dark "
                      f"current: {pulses} pulses a point, {model.EFFICIENCY_SPACING_US:g} us apart; a hit rising "
                      f"within {model.HIT_WINDOW_US:g} us after a pulse detects it (channel_model.efficiency)")
    else:
        header.append(f"model failed: {model_failure}")
    header.append(f"50% point {curve[0]:.1f} e, width {curve[1]:.1f} e rms (probit fit to the points from "
                  f"{S_CURVE_FROM:.1%} to {S_CURVE_TO:.1%} detected)" if curve
                  else f"S-curve fit failed: {curve_failure}")
    if bench:
        header.append(f"transistor threshold {bench['threshold_e']:g} e and the model's without noise "
                      f"{bench['model_threshold_e']:.1f} e (model bench, threshold search on the nominal sample)")
    else:
        header.append(f"thresholds failed: {bench_failure}")
    if curve and bench:
        header.append(f"50% point less transistor threshold {curve[0] - bench['threshold_e']:+.1f} e")
    if rate:
        header.append(f"stray hits at zero charge: {zero[1] + zero[2]} in {1e3 * zero[3]:g} ms, "
                      f"{rate[0]:.3g} per s (95% upper bound {rate[1]:.3g} per s)")
    else:
        header.append("stray hits at zero charge: failed")
    table = []
    for charge, detected, stray, _, failure in rows:
        if detected is None:
            table.append([charge, pulses or "", "", "", "", f"failed: {failure}"])
        else:
            table.append([charge, pulses, detected, number(100 * detected / pulses, 5), stray, "ok"])
    write_csv(csv_path, header, ["charge_e", "pulses", "detected", "efficiency_pct", "stray_hits", "status"], table)

    plt = pyplot()
    figure, axes = small_figure(plt, "Hit efficiency against charge, model, tt_1v80_27C")
    if good:
        axes.plot([row[0] for row in good], [100 * row[1] / pulses for row in good], "o", markersize=3,
                  color="C0", label=f"model, {pulses} pulses a point")
    if curve:
        normal = statistics.NormalDist(curve[0], curve[1])
        span = [q for q in range(0, 1001, 5)]
        axes.plot(span, [100 * normal.cdf(q) for q in span], "-", color="C0", linewidth=1,
                  label=f"fit, 50% at {curve[0]:.0f} e")
    if bench:
        axes.axvline(bench["threshold_e"], color="C1", linestyle="--",
                     label=f"transistor threshold {bench['threshold_e']:.0f} e")
        axes.axvline(bench["model_threshold_e"], color="C2", linestyle="-.",
                     label=f"model without noise {bench['model_threshold_e']:.0f} e")
    for charge, _, _, _, failure in rows:
        if failure:
            axes.axvline(charge, color="C3", linestyle=":", linewidth=0.8)
    if model_failure:
        axes.text(0.98, 0.5, "model failed", transform=axes.transAxes, ha="right", fontsize=7, color="C3")
    axes.set_xlabel("charge (e)")
    axes.set_ylabel("efficiency (%)")
    axes.set_ylim(-2, 102)
    legend(axes, 7)
    save(figure, png_path, f"make efficiency, commit {commit}")
    plt.close(figure)

    failures = [f"{charge} e: {failure}" for charge, _, _, _, failure in rows if failure]
    if curve_failure:
        failures.append(f"S-curve: {curve_failure}")
    if bench_failure:
        failures.append(f"model bench: {bench_failure}")
    if repeat_failure:
        failures.append(repeat_failure)
    return curve, bench, rate, failures


def main(arguments):
    if len(arguments) >= 5 and arguments[0] == "noise":
        _, failures = noise_record(arguments[1], arguments[2], arguments[3], split_pairs(arguments[4:]))
    elif len(arguments) >= 5 and arguments[0] == "bgo":
        failures = bgo_record(arguments[1], arguments[2], arguments[3], split_pairs(arguments[4:]))
    elif len(arguments) >= 6 and arguments[0] == "linearity":
        rest = arguments[5:]
        models = rest[rest.index("--model") + 1:] if "--model" in rest else []
        points = rest[:rest.index("--model")] if "--model" in rest else rest
        transistor_points = []
        for key, folder in split_pairs(points):
            corner, separator, charge = key.partition(":")
            if not separator or not charge.isdigit():
                raise RecordError(f"expected CORNER:CHARGE_E=FOLDER, got {key!r}")
            transistor_points.append((corner, int(charge), folder))
        _, failures = linearity_record(arguments[1], arguments[2], arguments[3], arguments[4], transistor_points,
                                       dict(split_pairs(models)))
    elif len(arguments) == 6 and arguments[0] == "efficiency":
        *_, failures = efficiency_record(*arguments[1:])
    else:
        sys.stderr.write(__doc__)
        return 2
    for failure in failures:
        sys.stderr.write(f"curves: failed: {failure}\n")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, OSError) as error:
        sys.stderr.write(f"curves: {error}\n")
        sys.exit(1)
