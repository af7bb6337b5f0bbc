#!/usr/bin/env python3
"""Draw out_sh and hit for 700 e and 2000 e at the typical corner (doc/pulses.png).

The deck is written to build/plot/ and run in plain ngspice with the kit's
typical models and the same compatibility mode as the sign-off runs.
"""

import os
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
ELECTRON = 1.602177e-19
PULSES = [(700, 10e-6), (2000, 30e-6)]

DECK = """* channel waveforms for the datasheet
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 cdet=3p ileak=0
{cells}
.include {root}/cells/channel.spice
.include {root}/benches/fixture.spice
.option gmin=1e-15 num_threads=1

xchan vdd 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel
vth_src vth_s 0 {{vth_v}}
vtest_src test_s 0 PWL({pwl})
rtest test_s test 50

.control
tran 5n 50u
wrdata {data} v(out_sh) v(hit)
.endc
.end
"""


def staircase():
    """Steps on the test pin, one a pulse, each adding its charge through 20 fF."""
    points = [(0.0, 0.0)]
    level = 0.0
    for charge, start in PULSES:
        points.append((start, level))
        level += charge * ELECTRON / 20e-15
        points.append((start + 20e-9, level))
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    cells = "\n".join(f".include {ROOT}/cells/{name}.spice"
                      for name in ["preamp", "reset_loop", "null_sink", "shaper", "comparator"])
    data = folder / "pulses.txt"
    deck = DECK.format(pdk=PDK_ROOT, root=ROOT, cells=cells, pwl=staircase(), data=data)
    (folder / "pulses.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "pulses.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "pulses.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not data.exists():
        sys.exit(f"ngspice failed, see {folder / 'pulses.log'}")
    table = np.loadtxt(data)
    return table[:, 0], table[:, 1], table[:, 3]


def main():
    output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc" / "pulses.png")
    time, shaped, hit = simulate(ROOT / "build" / "plot")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2),
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time * 1e6, shaped * 1e3, color="tab:blue")
    top.set_ylabel("out_sh (mV)")
    for charge, start in PULSES:
        top.annotate(f"{charge} e", (start * 1e6 + 4, shaped.min() * 1e3 + 40), fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, hit, color="tab:red")
    bottom.set_ylabel("hit (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Channel at tt, 1.8 V, 27 C, 3 pF detector (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
