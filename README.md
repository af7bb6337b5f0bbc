# saamp-channel: PET photodiode readout channel on SKY130

One readout channel of a wearable PET detector chip, at transistor level on the
SKY130 open PDK at 1.8 V. It reads a 3 pF PIN photodiode behind a BGO crystal:
a charge-sensitive preamplifier with an active reset loop, a dark-current
nulling sink, a CR-RC shaper and a continuous-time comparator with hysteresis
that raises `hit` when the charge passes the threshold. The channel carries the
single channel of the LBL 16-channel PET charge-sensitive amplifier (A 16-Channel
Charge Sensitive Amplifier IC for a PIN Photodiode Array Based PET Detector
Module, section 3) from 1.2 um at 5 V to 1.8 V, at a fourteenth of its power.

```
 test ─┤├─ Ctest 20f            ┌── Cf 20f ──┐                 ┌──── Cf2 100f ────┐
                  in ───────────┤  preamp    ├── pre_out ── R_i ─┤├ Cs2 ─┤ shaper amplifier ├── out_sh ─┬─ 2 pF sampling load
 detector 3 pF, ileak ─┘  │  │  └────────────┘    │       540k     1.25p ├── Gf (tau_d) ─────┤           └─ comparator (+) ── hit
                          │  └◄─ reset loop: pair pre_out vs vref     │       └── baseline holder (vref_sh)
                          └──► nulling sink: mirror of inull          │                  vth ── comparator (−)
```

Signal and dark current flow into `in`. The preamplifier output steps down by
Q/Cf, 8 mV per 1000 e, and the reset loop brings it back to `vref` with a decay
near 240 us at tt. The shaper integrates through R_i and Cs2 ahead of its virtual
ground and differentiates with Cf2 and the transconductor Gf, so its two poles
are real. `out_sh` rises from `vref_sh`, and `hit` is high while it is above the
comparator's rising trip point.

## Results

From `signoff run signoff/channel.toml` (signoff 1.6c) on commit 0eb3323, every
figure on the schematic netlists with estimated wire loads. The same run after
the decks' solver steps moved into benches/*.ctl gave the same figures. Verdict: SIGNOFF
OPEN, because the model row has no bench yet (see signoff/pending).

| Row | Limit | Worst | Corner of worst | tt_1v80_27C |
|---|---|---|---|---|
| Wrong hit decisions, pulse train (function_tt, function) | 0 | 0 | all | 0 |
| Shaped peak gain | 29.75 to 40.25 mV/ke | 29.88 | ss_1v62_0C (39.93 at ff_1v98_70C) | 34.66 |
| Peaking time | 0.75 to 1.3 us | 1.235 | ss_1v62_0C (0.843 at ff_1v98_70C) | 1.016 |
| Noise, 3 pF, no dark current (estimate from .noise) | at most 280 e fwhm | 226.9 | ff_1v98_70C | 202.5 |
| Preamplifier output from vref, 0 to 1 nA nulled | at most 50 mV | 10.3 | ff_1v98_70C, 0 nA | 4.4 |
| Threshold dispersion, 30 mismatch samples | at most 100 e sigma | 56.2 | tt_1v80_27C (mean 355 e) | 341.8 e nominal |
| Residual 10 us after 7000 e | at most 2% | 0.76 | ff_1v98_70C | 0.68 |
| Hits for one 7000 e pulse, with 2.9 mV rms on vth | exactly 1 | 1 | all | 1 |
| Channel power | at most 0.55 mW | 0.363 | tt_1v80_27C | 0.363 |
| Preamplifier loop phase margin, 0 and 3 pF | at least 45 deg | 97.0 | tt_1v80_27C, 3 pF | 97.0 |
| Shaper loop phase margin | at least 45 deg | 109.7 | ss_1v62_0C | 111.4 |
| Regulated cascode loop phase margin, 0 and 3 pF | at least 45 deg | 57.8 | ff_1v98_70C, 0 pF | 61.3 |
| Least Vds - Vdsat, saturated devices, 1 nA nulled | at least 50 mV | 52.6 | ss_1v62_0C | 83.7 |
| Shaper baseline, 30 mismatch samples | at most 2 mV sigma | 1.18 | tt_1v80_27C | |
| Comparator hysteresis | at least 3 mV | 4.14 | ff_1v98_70C | 5.56 |
| Comparator hysteresis, every mismatch sample | at least 3 mV | 3.24 | tt_1v80_27C sample 8 | |
| Reset decay (back to 1/e after 2000 e) | 150 to 300 us | 271.8 | ss_1v62_0C (197.3 at ff_1v98_70C) | 236.6 |
| Model gain against transistors | at most 5% | not measured | | no model yet |

The rows on the regulated cascode, headroom, shaper baseline, hysteresis and
reset decay are the project's own, in `signoff/channel.toml`. The stability bench also prints each amplifier's
open-loop gain at 10 Hz: 97 dB for the preamplifier, 70 dB for the shaper and
52 dB for the auxiliary amplifier of the regulated cascode, at tt.

![out_sh and hit for 700 e and 2000 e at tt](doc/pulses.png)

The plot is made by `make plot` (doc/plot_pulses.py, which needs matplotlib).

## Ports of `channel`

| Port | Kind | Bench value | Role |
|---|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V), 0 V | single supply |
| in | analog in | about 0.83 V at rest | photodiode anode |
| test | analog in | steps behind 50 ohm | on-chip 20 fF test capacitor |
| vref | analog in | 0.9 V through 10 kOhm | preamplifier baseline |
| vref_sh | analog in | 0.5 V through 10 kOhm | shaper baseline |
| vth | analog in | 0.5065 V through 10 kOhm | threshold, 350 e at the rising trip |
| ibias_pre | current in | 10 uA from vdd | preamplifier bias |
| irst | current in | 0.8 nA from vdd | sets the reset decay |
| inull | current in | equal to the dark current, 0 to 1 nA | nulling sink |
| ibias_sh | current in | 2 uA from vdd | shaper bias |
| ibias_cmp | current in | 2 uA from vdd | comparator bias |
| out_sh | analog out | vref_sh + 0 to 0.7 V, 2 pF load | shaped pulse |
| hit | digital out | 0 / vdd, 10 fF load | high while the pulse is above the threshold |

The nulling mirror's own mismatch at 1 nA is far larger than the few
picoamperes that the proportional reset loop absorbs, so `inull` must be trimmed
per channel in a real system. The benches run with `inull` equal to `ileak`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and `channel.spice`, the top level |
| benches/ | ngspice decks, one a bench; `fixture.spice`, the channel's surroundings; `start.spice` and the control scripts `solve.ctl`, `hold.ctl` and `started.ctl`, which every deck shares for its operating point |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the netlist rule checker and its cases, and the planted faults |
| doc/ | design review, design failures and the plot script |

## Running it

The project needs `signoff`, the sign-off command installed on the machine, with
ngspice and the SKY130 PDK under `$PDK_ROOT`. The last line of `signoff run` is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | netlist rule tests, `signoff run` on each configuration in signoff/, then prints signoff/pending (the test command, also run by `.ci/run`) |
| `make main` | the channel bench at the typical corner, printing each pulse's charge and whether it was a hit |
| `make plot` | redraws doc/pulses.png |
| `signoff sim signoff/channel.toml BENCH --corner tt_1v80_27C` | one bench at one corner, while designing |

A whole `signoff run` takes about a minute and a half of wall time on this
machine.

## Simulation notes

Every deck sets `gmin=1e-15`, one thread, a tight `vntol` and node sets, and
checks its operating point. The reset loop, the shaper's baseline holder and the
nulling mirror at zero current leave nodes that only picoamperes decide, and
ngspice sometimes lands with the preamplifier at a rail. The decks then solve
again with other settings, and each transient starts with `in` and `pre_out`
held at the operating point just found. signoff notes the runs where one of
those attempts used ngspice's transient fallback. ngspice's devices are silent in
a transient, so the noise figure is an estimate from `.noise` at `out_sh` over
the gain of a transient in the same deck.
