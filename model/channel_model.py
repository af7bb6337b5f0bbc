"""Channel model: its parameters from block simulations, its build in Verilator and its runs."""

import math
import os
import pathlib
import re
import subprocess
import sys

# one thread for the fits, as for ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from printed import figure  # noqa: E402

SOURCES = [ROOT / "model" / "channel.sv", ROOT / "model" / "channel_tb.sv"]
ELECTRON = 1.602177e-19
CURVE_CHARGES = [1000, 2000, 5000, 10000, 15000, 20000]
NAMES = ["tau_r_s", "tau_i_s", "tau_d_s", "shaper_gain", "baseline_v",
         "trip_rise_v", "trip_fall_v", "trip_hold_v", "tau_hold_s", "noise_rms_v"]

# Hit efficiency, one definition for the row efficiency_700e and the record
EFFICIENCY_PULSES = 2000
EFFICIENCY_FIRST_US = 100.0
EFFICIENCY_SPACING_US = 100.0
EFFICIENCY_DARK_A = 200e-12
HIT_WINDOW_US = 3.0

SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                         r"no such command|unable to open|is not available or has zero length", re.I | re.M)


class ModelError(RuntimeError):
    pass


# ngspice output

def read_wave(path):
    """Time and value columns of a wrdata file, time rising."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not numbers: {line!r}") from None
        if len(values) != 2:
            raise ModelError(f"{path}:{number}: {len(values)} columns, not 2")
        rows.append(values)
    if len(rows) < 100:
        raise ModelError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1]


def spice_deck(template, header, netlist, params=None):
    """A run deck: the template's title, the corner and cells, then its body with $ROOT set."""
    lines = pathlib.Path(template).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\b.*\s){name}=\S+", re.M)
        body, count = pattern.subn(rf"\g<1>{name}={value}", body)
        if count != 1:
            raise ModelError(f"{template} has no .param {name} to set")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def deck_params(path):
    """{name: value text} of the .param lines of a deck or an included file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != ".param":
            continue
        for field in fields[1:]:
            name, separator, value = field.partition("=")
            if not separator or not name or not value:
                raise ModelError(f"{path}: cannot read {field!r} in {line!r}")
            values[name] = value
    return values


def run_spice(deck, folder, name):
    """Run one deck in batch mode in its folder; the log, or an error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    # one stream, line-buffered, so that a warning stands where it happened
    # included files name the project's root as $ROOT, which ngspice reads from the environment
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped on {name} (exit {result.returncode}); see {folder / name}.log")
    if SPICE_ERROR.search(log):
        raise ModelError(f"ngspice reports an error on {name}; see {folder / name}.log")
    return log


# shaper fit

def step_peak(time, value, step_time, window=9e-6):
    """Largest rise of a step response within WINDOW after the step, over its mean in the 0.5 us before."""
    time, value = np.asarray(time), np.asarray(value)
    before = (time >= step_time - 0.5e-6) & (time < step_time)
    after = (time >= step_time) & (time <= step_time + window)
    if np.count_nonzero(before) < 5 or time[-1] < step_time + window:
        raise ModelError("the step response does not cover 0.5 us before the step and the window after it")
    return float(np.max(value[after]) - np.mean(value[before]))


def two_pole(time, gain, tau_i, tau_d):
    """Step response per volt of A s tau_d / ((1 + s tau_d)(1 + s tau_i)), zero before the step."""
    t = np.maximum(np.asarray(time, dtype=float), 0.0)
    if abs(tau_d - tau_i) < 1e-6 * tau_d:
        return gain * (t / tau_d) * np.exp(-t / tau_d)
    return gain * tau_d * (np.exp(-t / tau_d) - np.exp(-t / tau_i)) / (tau_d - tau_i)


def peak_factor(tau_i, tau_d):
    """Peak of two_pole with unit gain."""
    if abs(tau_d - tau_i) < 1e-6 * tau_d:
        return math.exp(-1.0)
    t = math.log(tau_i / tau_d) * tau_i * tau_d / (tau_i - tau_d)
    return float(two_pole([t], 1.0, tau_i, tau_d)[0])


def _shape(runs, p):
    gain, tau_d, delay = math.exp(p[0]), math.exp(p[1]), p[2]
    out = []
    for (time, _, step_v), log_tau_i in zip(runs, p[3:]):
        out.append(step_v * two_pole(time - delay, gain, math.exp(log_tau_i), tau_d))
    return np.concatenate(out)


def _least_squares(runs, start, iterations=200):
    measured = np.concatenate([value for _, value, _ in runs])
    p = np.array(start, dtype=float)
    residual = _shape(runs, p) - measured
    cost = residual @ residual
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((measured.size, p.size))
        for k in range(p.size):
            delta = 1e-6 if k != 2 else 1e-12
            moved = p.copy()
            moved[k] += delta
            jacobian[:, k] = (_shape(runs, moved) - _shape(runs, p)) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = p + step
            trial_residual = _shape(runs, trial) - measured
            trial_cost = trial_residual @ trial_residual
            if trial_cost < cost:
                p, residual = trial, trial_residual
                improved = cost - trial_cost > 1e-12 * cost
                cost = trial_cost
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
        if not improved:
            break
    return p, cost


def fit_shaper(runs, step_time, window=9e-6, grid=10e-9):
    """A, tau_i and tau_d from step responses of the shaper at two or more source resistances.

    runs: (time, out_sh, step_v, source_ohm) for each, the first at the
    preamplifier's own output resistance. The two poles fit one response
    equally well either way round, so tau_i is told from tau_d by which pole
    moves with the source resistance: tau_d is shared by every run. A is
    set so that the two poles give the first run's measured peak.
    """
    if len(runs) < 2:
        raise ModelError("the fit needs step responses at two source resistances")
    sources = [run[3] for run in runs]
    if len(set(sources)) != len(sources):
        raise ModelError("the step responses share a source resistance")
    sampled = []
    for time, value, step_v, _ in runs:
        if step_v <= 0:
            raise ModelError(f"step of {step_v} V: the fit takes the fall of pre_out, positive")
        if time[0] > step_time - 0.5e-6 or time[-1] < step_time + window:
            raise ModelError("a step response does not cover the fit window")
        rest = np.mean(np.interp(np.arange(step_time - 0.5e-6, step_time, grid), time, value))
        fine = np.arange(0.0, window, grid)
        sampled.append((fine, np.interp(step_time + fine, time, value) - rest, step_v))

    first = sampled[0]
    top = int(np.argmax(first[1]))
    if first[1][top] <= 0:
        raise ModelError("the shaper's output does not rise after the step")
    t_peak = first[0][top]
    gain_start = first[1][top] / first[2] / math.exp(-1.0)
    best = None
    for ratio in (1.25, 0.8):
        start = [math.log(gain_start), math.log(t_peak / math.sqrt(ratio)), 0.0]
        start += [math.log(t_peak * math.sqrt(ratio) * (1 + 0.2 * k)) for k in range(len(runs))]
        p, cost = _least_squares(sampled, start)
        if best is None or cost < best[1]:
            best = (p, cost)
    p, cost = best

    scale = max(np.max(np.abs(value)) for _, value, _ in sampled)
    residual = math.sqrt(cost / sum(value.size for _, value, _ in sampled)) / scale
    taus_i = [math.exp(x) for x in p[3:]]
    by_source = [tau for _, tau in sorted(zip(sources, taus_i))]
    if any(later <= earlier for earlier, later in zip(by_source, by_source[1:])):
        raise ModelError(f"tau_i does not rise with the source resistance: {taus_i}")

    # The shaper is not exactly two poles (its amplifier and Gf add their own
    # lag), so the fit sets the shape and the gain is then taken from the
    # measured peak of the first run, which is what the channel's gain is.
    tau_d = math.exp(p[1])
    gain = float(np.max(first[1])) / (first[2] * peak_factor(taus_i[0], tau_d))
    return {"shaper_gain": gain, "fitted_gain": math.exp(p[0]), "tau_d_s": tau_d, "tau_i_s": taus_i[0],
            "tau_i_all_s": taus_i, "delay_s": p[2], "residual": residual}


# parameter file

def write_params(path, values, curve, note):
    lines = [f"# {note}"]
    for name in NAMES:
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise ModelError(f"parameter {name} is missing")
        lines.append(f"{name} {value:.9g}")
    charges = [q for q, _ in curve]
    if len(curve) < 2 or charges != sorted(set(charges)) or charges[0] <= 0:
        raise ModelError(f"the step curve needs rising charges above zero: {charges}")
    lines += [f"curve {q:.6g} {v:.9g}" for q, v in curve]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    values, curve = {}, []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "curve" and len(fields) == 3:
                curve.append((float(fields[1]), float(fields[2])))
            elif len(fields) == 2:
                values[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}: bad line {line!r}") from None
    missing = [name for name in NAMES if name not in values]
    if missing or len(curve) < 2:
        raise ModelError(f"{path} lacks {missing or 'its step curve'}")
    return values, curve


# model build and runs

def build(folder):
    """Verilator build of the model and its testbench; the binary's path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
               "--top-module", "channel_tb", "-j", "1", "--Mdir", str(folder / "obj"), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    binary = folder / "obj" / "Vchannel_tb"
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"the Verilator build failed; see {folder / 'verilator.log'}")
    return binary


def _run_binary(binary, folder, arguments):
    result = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (pathlib.Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise ModelError(f"the model stopped early; see {folder}/model.log")
    return result.stdout


def _read_rows(path, columns):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != columns:
            raise ModelError(f"{path}: bad line {line!r}")
        rows.append(tuple(float(field) for field in fields))
    return rows


def simulate(binary, params, events, folder, seed=1, idark=0.0, noise=True, stop_us=None,
             window_us=5.0, stats_from_us=None, trace_every=0):
    """Peaks, hits and the testbench's printed output for (time_us, charge_e) events."""
    read_params(params)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    events = sorted(events)
    for (first, _), (second, _) in zip(events, events[1:]):
        if second - first <= window_us:
            raise ModelError(f"events at {first} and {second} us are closer than the {window_us} us window")
    if stop_us is None:
        stop_us = (events[-1][0] if events else 0.0) + window_us + 1.0
    (folder / "events.txt").write_text("".join(f"{t:.6f} {q:.6f}\n" for t, q in events))
    arguments = [f"+params={pathlib.Path(params).resolve()}", "+events=events.txt", "+peaks=peaks.txt",
                 "+hits=hits.txt", f"+stop_us={stop_us}", f"+seed={seed}", f"+noise={int(noise)}",
                 f"+idark_pa={idark * 1e12}", f"+window_us={window_us}"]
    if stats_from_us is not None:
        arguments.append(f"+stats_from_us={stats_from_us}")
    if trace_every:
        arguments += [f"+trace_every={trace_every}", "+trace=trace.txt"]
    output = _run_binary(binary, folder, arguments)
    peaks = _read_rows(folder / "peaks.txt", 3)
    hits = _read_rows(folder / "hits.txt", 2)
    if len(peaks) != len(events):
        raise ModelError(f"{len(peaks)} peaks for {len(events)} events")
    return peaks, hits, output


def run(binary, params, events, folder, seed=1, idark=0.0, noise=True, **options):
    """Peaks (time_us, charge_e, peak_v) and hits (rise_us, fall_us) for (time_us, charge_e) events.

    peak_v is the largest out_sh within the window after an event less out_sh
    just before it. A hit still high at the end has fall_us -1.
    """
    peaks, hits, _ = simulate(binary, params, events, folder, seed, idark, noise, **options)
    return peaks, hits


def noise_rms(binary, params, folder, seed=1, idark=0.0, settle_us=50.0, length_us=20000.0):
    """rms of out_sh with no events, after the noise has settled."""
    _, _, output = simulate(binary, params, [], folder, seed=seed, idark=idark, noise=True,
                            stop_us=settle_us + length_us, stats_from_us=settle_us)
    return figure(output, "rms_v")


def threshold(binary, params, folder, low=0.0, high=1000.0, steps=20):
    """Charge at which the noiseless model's hit first rises, by bisection as benches/threshold.sp searches."""
    folder = pathlib.Path(folder)

    def fires(charge):
        _, hits = run(binary, params, [(20.0, charge)], folder, noise=False)
        return any(20.0 <= rise <= 20.0 + HIT_WINDOW_US for rise, _ in hits)

    if fires(low) or not fires(high):
        raise ModelError(f"the model's threshold is not between {low} and {high} e")
    for _ in range(steps):
        middle = (low + high) / 2
        if fires(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def efficiency_seed(charge):
    """Seed of an efficiency run, one more than its charge, so that a record's point at 700 e repeats the row."""
    return 1 + int(round(charge))


def efficiency(binary, params, folder, charge, pulses=EFFICIENCY_PULSES):
    """(detected, stray hits, seconds run) for PULSES events of CHARGE.

    The events come EFFICIENCY_SPACING_US apart from EFFICIENCY_FIRST_US, with
    the model's noise and 200 pA of dark current nulled by an equal inull. A
    pulse is detected when hit rises within HIT_WINDOW_US after it. Every other
    rise is a stray hit, and a pulse that arrives while hit is already high
    is missed.
    """
    times = [EFFICIENCY_FIRST_US + EFFICIENCY_SPACING_US * k for k in range(pulses)]
    stop_us = times[-1] + EFFICIENCY_SPACING_US
    _, hits = run(binary, params, [(t, float(charge)) for t in times], folder, seed=efficiency_seed(charge),
                  idark=EFFICIENCY_DARK_A, noise=True, stop_us=stop_us)
    detected, stray = count_hits(times, [rise for rise, _ in hits], HIT_WINDOW_US)
    return detected, stray, stop_us * 1e-6


def count_hits(event_times_us, rise_times_us, window_us):
    """(events with a hit rising within window_us after them, hits rising outside every window)."""
    events = sorted(event_times_us)
    detected = set()
    stray = 0
    for rise in sorted(rise_times_us):
        index = int(np.searchsorted(events, rise, side="right")) - 1
        if index >= 0 and rise - events[index] <= window_us:
            detected.add(index)
        else:
            stray += 1
    return len(detected), stray
