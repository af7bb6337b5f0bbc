# saamp-channel: PET photodiode readout channel on SKY130

One readout channel of a wearable PET detector chip, at transistor level on the
SKY130 open PDK at 1.8 V. It reads a 3 pF PIN photodiode behind a BGO crystal:
a charge-sensitive preamplifier with an active reset loop, a dark-current
nulling sink, a CR-RC shaper and a continuous-time comparator with hysteresis
that raises `hit` when the charge passes the threshold. The channel carries the
single channel of the LBL 16-channel PET charge-sensitive amplifier (A 16-Channel
Charge Sensitive Amplifier IC for a PIN Photodiode Array Based PET Detector
Module, section 3) from 1.2 um at 5 V to 1.8 V, at about a thirteenth of its power.

On a fresh machine that carries the kit's tools (below, under Running it), two
commands from a fresh clone:

```
make main      # draws the core, then runs the channel's pulse train at tt and prints each pulse's charge and hit
bash .ci/run   # installs the Python packages the tests import, then make test: tests, layout, signoff run on every configuration
```

`signoff` is the project's sign-off command, installed on the machine. Only
SIGNOFF PASS, the last line of `signoff run`, is signed off.

```
 test ─┤├─ Ctest 20f       ┌── Cf 20f (5 x 100f) ──┐                 ┌────── Cf2 198f ──────┐
                 in ───────┤       preamp          ├── pre_out ── R_i ─┤├ Cs2 ─┤  shaper amplifier    ├── out_sh ─┬─ 2 pF sampling load
 detector 3 pF, ileak ─┘ │ │ └───────────────────────┘   │      242k    2.47p ├── Gf (tau_d) ───────┤           └─ comparator (+) ── hit
                         │ └◄─ reset loop: pair pre_out vs vref        │       └── baseline holder (vref_sh)
                         └──► nulling sink: mirror of inull            │                  vth ── comparator (−)
```

Signal and dark current flow into `in`. The preamplifier output steps down by
Q/Cf, 8 mV per 1000 e, and the reset loop brings it back to `vref` with a decay
near 240 us at tt. Cf is five 100 fF MIM units in series, so the gain moves with
one large plate's corner only. The shaper integrates through R_i and Cs2 ahead
of its virtual ground and differentiates with Cf2 and the transconductor Gf, so
its two poles are real. Cs2 is 12.5 units of one MIM cell and Cf2 one unit, so
the gain ratio of 12.5 and tau_i/tau_d (about 1.2) hold at every corner. `out_sh`
rises from `vref_sh`, and `hit` is high while it is above the comparator's
rising trip point.

The core (preamplifier, reset loop, Cf and the test capacitor) is drawn by
`layout/core.py` and signed off as an analog block in `signoff/core.toml`. The
channel's rows run on its extracted netlist.

![the drawn core](doc/core.png)

## Results

From `signoff run signoff/channel.toml` in `.ci/run` on a clean clone of commit
0b1dba8 (signoff 1.6c), whose verdict is SIGNOFF PASS: the core extracted by
Magic (capacitance only), the nulling sink, shaper and comparator on their
schematics with estimated wire loads, at the five corners of the sign-off (the
three locked ones, ff_1v98_0C_rclow and ss_1v62_70C_rchigh). The 30 samples of
the threshold search average 347.5 e. signoff calls every figure "met on the
schematic" while any block is a schematic. doc/datasheet.rst has the figures at
every corner, and doc/corners.rst the records.

| Row | Limit | Worst over the corners | Where | tt_1v80_27C |
|---|---|---|---|---|
| Wrong hit decisions, pulse train, typical corner (function_tt) | 0 | 0 | tt_1v80_27C | 0 |
| Wrong hit decisions, pulse train, every corner (function) | 0 | 0 | all | 0 |
| Shaped peak gain | 29.75 to 40.25 mV/ke | 30.40 to 39.08 | ss_1v62_70C_rchigh; ff_1v98_0C_rclow | 34.60 |
| Peaking time | 0.75 to 1.3 us | 0.807 to 1.291 | ff_1v98_0C_rclow; ss_1v62_70C_rchigh | 1.022 |
| Noise, 3 pF, no dark current (estimate from .noise) | at most 280 e fwhm | 213.5 | ff_1v98_70C | 188.4 |
| Preamplifier output from vref, 0 to 1 nA nulled | at most 50 mV | 11.08 | ff_1v98_70C ileak=1n | 3.76 to 7.49 |
| Threshold dispersion, 30 mismatch samples | at most 100 e sigma | 40.0 | tt_1v80_27C | 40.0 |
| Residual 10 us after 7000 e | at most 2% | 0.74 | ff_1v98_70C | 0.62 |
| Hits for one 7000 e pulse, with 2.9 mV rms on vth | exactly 1 | 1 | all | 1 |
| Channel power, both supplies | at most 0.55 mW | 0.401 | tt_1v80_27C | 0.401 |
| Start-up from every node at zero | at most 1000 ms | 359 | ss_1v62_0C | 234 |
| Preamplifier loop phase margin, 0 and 3 pF | at least 45 deg | 97.2 | ff_1v98_70C cdet=0 | 101.6 to 117.9 |
| Shaper loop phase margin | at least 45 deg | 114.8 | ss_1v62_0C | 117.7 |
| Regulated cascode loop phase margin, 0 and 3 pF | at least 45 deg | 57.5 | ff_1v98_70C cdet=0 | 60.3 to 71.4 |
| Reset loop phase margin, 0 and 3 pF | at least 45 deg | 50.2 | ff_1v98_0C_rclow cdet=3p | 52.2 to 52.3 |
| Baseline holder phase margin, 0 and 3 pF | at least 45 deg | 80.2 | ff_1v98_0C_rclow cdet=0 | 81.2 to 81.2 |
| Least Vds - Vdsat, saturated devices, 1 nA nulled | at least 50 mV | 62.5 | ff_1v98_70C ileak=1n | 83.2 |
| Shaper baseline, 30 mismatch samples | at most 2 mV sigma | 1.14 | tt_1v80_27C | 1.14 |
| Comparator hysteresis | at least 3 mV | 4.97 | ff_1v98_0C_rclow | 5.36 |
| Comparator hysteresis, every mismatch sample (tt and the two fast corners) | at least 3 mV | 3.07 | ff_1v98_0C_rclow sample 8 | 3.42 to 6.74 |
| Release of hit after 700 e, every mismatch sample (tt and the two fast corners) | at most 10 us | 4.90 | tt_1v80_27C sample 5 | 2.96 to 4.90 |
| Hits for 7000 e with each corner's own noise on vth, every mismatch sample (tt and the two fast corners) | exactly 1 | 1 | every sample | 1 |
| hit with ibias_cmp at zero, comparator alone, 3 s | never high (0) | 0 | all | 0 |
| out_sh from its baseline 50 us after 10 mV steps on vdd | at most 2 mV | 1.05 | ss_1v62_0C | 0.49 |
| Hits for those steps | 0 | 0 | all | 0 |
| Reset decay (back to 1/e after 2000 e) | 150 to 300 us | 188.6 to 262.9 | ff_1v98_70C; ss_1v62_0C | 244.7 |
| Model gain against transistors at 1000 e | at most 5% | 0.93 | ff_1v98_70C | 0.50 |
| Model shaped peak against transistors at 20000 e | at most 5% | 1.03 | ss_1v62_70C_rchigh | 0.27 |
| Stretch: noise with 200 pA of nulled dark current (model) | at most 350 e fwhm | 237.3 | tt_1v80_27C | 237.3 |
| Stretch: hit efficiency at 700 e (model) | at least 99% | 99.95 | tt_1v80_27C | 99.95 |

The rows from the headroom row down to the reset decay, and the two model rows
at 20000 e, are the project's own, in `signoff/channel.toml`. The thinnest
margins are the peaking time at ss_1v62_70C_rchigh (1.291 us against 1.3 us),
where the comparator's input pair couples part of its latch's swing into
`out_sh` (doc/failures.rst), the hysteresis of the worst mismatch sample at
ff_1v98_0C_rclow (3.07 mV against 3 mV) and the reset loop's phase margin
(50.2 deg against 45). In every corner the comparator's falling trip lies 4.15
to 4.79 sigma of its own and the holder's offsets above the resting `out_sh`
(doc/corners.rst, "Falling trip and baseline"). The stability bench also
prints each amplifier's open-loop gain at 10 Hz: about 97 dB for the
preamplifier and 70 dB for the shaper, and the regulated cascode's loop gain of
about 52 dB.

The core alone (`signoff run signoff/core.toml`, redrawn with `vdd_in`, SIGNOFF
PASS on commit f85ac87 and in the `.ci/run` below) passes DRC in Magic and KLayout and
LVS in netgen. Its own row, the preamplifier's step per 1000 e on the extracted
core loaded by the shaper's R_i and Cs2, must lie within 6.9 to 9.9 mV/ke; it
reads 8.16 at tt_1v80_27C, 7.09 at ss_1v62_0C and 9.42 at ff_1v98_70C on
commit f85ac87. `.ci/run` on a clean clone of commit 0b1dba8,
with both configurations and an empty HOME, took 25 min 51 s of wall time on
eight cores: 1011 s for the channel's rows and 494 s for its three planted
faults, the rest the tests, the layout and the core. Of the channel's rows, by
the sum of their runs' times (from the run folders' file times), the release
bench takes about 46 min of one core (90 samples), the threshold search about
38 min (30 samples) and the model bench about 15 min (5 corners).

### Noise

At tt the extracted channel gives 80 e rms (188 e fwhm), at ff_1v98_70C 91 e rms
(214 e fwhm). The ten largest contributions, summed over the fingers and
serpentine segments that extraction makes of each schematic device, from the
noise benches of `.ci/run` on commit 059f0be, before the comparator's repair
and `vdd_in`; the totals on commit 48fe993 are the same to 0.2 e fwhm, and the
table was not redone:

| Device | tt_1v80_27C, e rms (share of power) | ff_1v98_70C, e rms (share) |
|---|---|---|
| input device, preamp XM1 | 61.7 (59.4%) | 70.9 (61.1%) |
| load current source, preamp XM4 | 21.6 (7.3%) | 28.8 (10.0%) |
| load degeneration, preamp XR4 | 19.5 (6.0%) | 24.0 (7.0%) |
| auxiliary amplifier sense, preamp XMA | 12.7 (2.5%) | 13.0 (2.0%) |
| trim sink, shaper XTR | 10.8 (1.8%) | 10.5 (1.3%) |
| auxiliary mirror, preamp XMN2 | 10.5 (1.7%) | 10.5 (1.3%) |
| auxiliary mirror, preamp XMN1 | 10.3 (1.6%) | 10.2 (1.3%) |
| Gf mirror degeneration, shaper XRG6 | 10.0 (1.6%) | 9.9 (1.2%) |
| auxiliary mirror degeneration, preamp XRN2 | 9.8 (1.5%) | 9.7 (1.1%) |
| auxiliary mirror degeneration, preamp XRN1 | 9.3 (1.4%) | 9.3 (1.0%) |

The shaper makes about 18% of the output noise power at tt. Extraction is
capacitance only, so the input device's distributed gate resistance is not in
these figures: every gate finger is contacted at both ends, which leaves about
15 ohm of poly and contacts, estimated at about 6% more series white noise
power (one end contacted would be about 21%).

![out_sh and hit for 700 e and 2000 e at three corners](doc/pulses.png)

The plot is made by `make plot`, which runs the pulses bench (`signoff sim
signoff/records/channel.toml pulses`) at tt_1v80_27C, ss_1v62_0C and
ff_1v98_70C on the extracted core and draws its waveforms with
doc/plot_pulses.py (which needs matplotlib). The one here is from commit
48fe993. doc/datasheet.rst is the channel's datasheet.

## Model

`model/channel.sv` is a real-number SystemVerilog model of the channel, run in
Verilator, for chip-level simulation: charge events and the dark current in,
`out_sh` and `hit` out. The command bench `model` drives the core, the shaper
and the comparator alone at each corner and fits the model's parameters: the
large-signal curve is the shaper's peak when the preamplifier's own step at each
charge drives it, and the rising trip is set where the model fires at the
charge that the channel's threshold search finds in the same run. It writes the
parameters into its run folder and compares the model's shaped peak at 1000 e
and at 20000 e with the channel's transients of the same run (rows
model_agreement and model_agreement_20ke), and prints the two thresholds,
which agree by construction because the rising trip is set from the search.
doc/model.rst gives its equations and the agreement at the five corners, and
doc/records.rst the curves made with it. Hit efficiency has one definition,
`efficiency` in model/channel_model.py, which the stretch row and the record
share.

The channel has no logic. It is continuous-time with no clock, so there is no
logic bench and no place-and-route flow.

## Ports of `channel`

| Port | Kind | Bench value | Role |
|---|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) through 1 ohm, 0 V | every block but the input device and its reference, and the bias pins |
| vdd_in | supply | vdd's voltage through 1 ohm | the input device, its level-shift reference and the detector's return; from vdd's regulator, decoupled on the chip |
| in | analog in | about 0.83 V at rest | photodiode anode; the cathode returns to vdd_in |
| test | analog in | steps behind 50 ohm | on-chip 20 fF test capacitor |
| vref | analog in | 0.9 V through 10 kOhm | preamplifier baseline |
| vref_sh | analog in | 0.5 V through 10 kOhm | shaper baseline |
| vth | analog in | 0.50755 V through 10 kOhm | threshold, 350 e at the rising trip |
| ibias_pre | current in | 10 uA from vdd | preamplifier bias |
| irst | current in | 1 nA from vdd | sets the reset decay |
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
| cells/ | one SPICE subcircuit a block; `core.spice`, the drawn leaf (preamplifier, reset loop, Cf and test capacitor); `channel.spice`, the top level |
| layout/ | `core.py`, the klayout.db script that draws the core |
| model/ | `channel.sv`, the real-number model of the channel, and `channel_tb.sv`, its testbench; `characterise.py`, the command of the `model` bench; `channel_model.py`, its fits, build and runs (doc/model.rst) |
| benches/ | ngspice decks, one a bench; `fixture.spice` and `values.spice`, the channel's surroundings; `latch.spice`, the latch's node sets, which every channel deck but the release and threshold benches includes; `start.spice` and the control scripts `solve.ctl`, `hold.ctl` and `started.ctl`, which every deck shares for its operating point; `saturated.py`, which finds the core's fingers in an extracted netlist for the headroom bench |
| signoff/ | the sign-off configurations of the channel and of the core, the locked limits, the pending list, and `records/`, the crossings and records outside CI |
| tools/ | `printed.py`, the one parser of the `name = number` lines that benches print; `records.py`, the summaries of `make crossings` and `make records`; `curves.py`, the fits, counts and tables of doc/records.rst; `datasheet.py`, the datasheet's figure table |
| tests/ | the netlist rule checker and the tests of the scripts, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures, corners and records, the plot scripts |

## Running it

The project needs `signoff`, the sign-off command installed on the machine, with
ngspice, Magic, netgen, KLayout, Verilator and the SKY130 PDK under `$PDK_ROOT`,
`$PYTHON_EXE` with the klayout module, and NumPy and matplotlib in `python3`
(`.ci/run` installs those two where they are missing). The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | script and netlist rule tests, `make layout`, `signoff run` on each configuration in signoff/, then prints signoff/pending (the test command, also run by `.ci/run`) |
| `make layout` | draws the core into build/gds/core.gds |
| `make crossings` | every row at the five sign-off corners and three more crossings; rewrites doc/corners_table.rst |
| `make records` | the records of doc/corners.rst: leakage under mismatch, decay at two gmin values, leakage with a trim residual, dead time, start-up with a trim residual and with the two supplies in either order, each bias pin at zero, supply steps on each supply (build/records/*.txt) |
| `make noise-cdet`, `make bgo`, `make linearity`, `make efficiency` | the curves of doc/records.rst: noise against detector capacitance, the BGO pulse against a step, gain linearity and hit efficiency (doc/*.csv and doc/*.png) |
| `make main` | the channel bench at the typical corner, printing each pulse's charge and whether it was a hit |
| `make plot` | runs the pulses bench at three corners and redraws doc/pulses.png |
| `make datasheet` | rewrites doc/datasheet_table.rst from the last `signoff run signoff/channel.toml` in build/ |
| `python3 doc/plot_core.py` | redraws doc/core.png from build/gds/core.gds (run with `$PYTHON_EXE`) |
| `signoff sim signoff/channel.toml BENCH --corner tt_1v80_27C` | one bench at one corner, while designing |

`make crossings` took 21 min of wall time on eight cores and 162 CPU-minutes of user time on commit 23a297d.

Both the shaper and the comparator load `out_sh`, so a change to either
netlist (cells/shaper.spice, cells/comparator.spice) moves the peaking time and
the gain at every corner, including the three crossings that CI does not run.
Before such a change lands, rerun `make crossings` and commit the regenerated
doc/corners_table.rst with it. The comparator's larger input pair once
brought the peaking time at such a crossing to within 3 ns of its limit, and
no row of CI showed it (finding 49 of the design review).

## Simulation notes

Every deck sets `gmin=1e-15`, one thread, a tight `vntol`, `rshunt` of 1e15 ohm
for the floating inner nodes of the series capacitors, and node sets, and checks
its operating point. The reset loop, the shaper's baseline holder and the
nulling mirror at zero current leave nodes that only picoamperes decide. The
decks solve again with other settings where the first attempt lands off, and
ngspice's transient fallback runs for 2 s, long enough for the reset loop to
slew `in` (signoff notes the runs that used it). Each transient deck solves
at a tight reltol and starts with `in`, `pre_out` and the preamplifier's two
filtered bias gates held at that solution, and the run stops if `pre_out` has
moved more than 1 mV by just before the first pulse. Inside the core the decks
hold and read only its ports and the two filtered bias gates, `load_gate` and
`shift_gate`, which are labelled in its layout, so both views name them alike
and every deck runs on the schematic (`signoff sim --schematic`) as well as on
the extracted core. The release bench sets no node on the comparator's latch,
so that `hit` starts from the state that the operating point finds. Neither
does the threshold search, because with them one mismatch sample hung in the
transient solve of its operating point.
ngspice's devices are silent in a transient, so the noise figure is an estimate
from `.noise` at `out_sh` over the gain of a transient in the same deck.
