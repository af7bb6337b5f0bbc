#!/usr/bin/env python3
"""Draw doc/pulses.png from the pulses bench's runs (make plot).

plot_pulses.py RUNS PNG COMMIT, where RUNS holds one `signoff sim ... pulses --out RUNS/CORNER` folder a corner.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = [("tt_1v80_27C", 1.8, "tab:blue"), ("ss_1v62_0C", 1.62, "tab:green"), ("ff_1v98_70C", 1.98, "tab:red")]
PULSES = [(700, 10), (2000, 30)]


def waveforms(runs, corner):
    """Time in us, out_sh and hit in V, from the wrdata file of one corner's run."""
    path = pathlib.Path(runs) / corner / "spec" / "pulses" / corner / "pulses.txt"
    with open(path) as stream:
        names = stream.readline().split()
        table = np.loadtxt(stream)
    if names != ["time", "v(out_sh)", "v(hit)"] or table.ndim != 2 or table.shape[1] != 3 or len(table) < 100:
        sys.exit(f"{path}: not the time, out_sh and hit columns of the pulses bench")
    return table[:, 0] * 1e6, table[:, 1], table[:, 2]


def main(runs, png, commit):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6),
                                         gridspec_kw={"height_ratios": [3, 1.4]})
    for row, (corner, supply, colour) in enumerate(CORNERS):
        time, shaped, hit = waveforms(runs, corner)
        shown = time >= 8
        base = np.mean(shaped[(time > 9) & (time < 10)])
        top.plot(time[shown], (shaped[shown] - base) * 1e3, color=colour, lw=1.1, label=corner)
        bottom.plot(time[shown], hit[shown] / supply + 1.3 * row, color=colour, lw=1.1)
    for charge, start in PULSES:
        top.annotate(f"{charge} e", (start + 2.5, charge * 0.03), fontsize=8)
    top.set_ylabel("out_sh - baseline (mV)")
    top.set_ylim(-8, 90)
    top.legend(fontsize=8, loc="upper right")
    top.grid(alpha=0.3)
    bottom.set_yticks([0.5 + 1.3 * row for row in range(len(CORNERS))], [corner.split("_")[0] for corner, _, _ in CORNERS])
    bottom.set_ylabel("hit")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(8, 50)
    bottom.grid(alpha=0.3, axis="x")
    figure.suptitle("Channel on the extracted core, 3 pF detector: 700 e at 10 us, 2000 e at 30 us", fontsize=9)
    figure.text(0.01, 0.005, f"signoff sim signoff/records/channel.toml pulses, commit {commit}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
