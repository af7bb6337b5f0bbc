Design review
=============

The plan of the channel was reviewed twice before design work, by reading the
specification, the plan and the SKY130 model cards, with hand calculation and no
simulation. Each finding below keeps its failing case, its severity, the fix
taken (or the reason for none) and the bench, row or record that covers it.
"Not yet run" marks a run that belongs to a later stage of work, such as the
crossing runs, the drawn core or the model.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 1:18 bias mirror of the preamplifier load multiplies its reference
       device's noise into the input branch, 311 to 346 e fwhm at tt.
     - blocks noise
     - The load's gate line is RC-filtered well below the signal band, and the
       load runs with L of 8 um or more. The nulling mirror's gate line is
       filtered too.
     - ``noise`` bench, which prints every device's contribution; row ``noise``.
   * - 2
     - With the pfet_01v8 threshold near 1.0 V, a regulated cascode whose input
       drain sits 0.55 V below vdd has no gate room, and the open-loop gain falls
       to 66 to 75 dB.
     - costs gain margin
     - Input drain about 0.3 V below vdd, the cascode in its own n-well, and a
       level-shifted auxiliary amplifier.
     - Row ``headroom`` (every saturated device, every corner, including
       ss_1v62_0C); the ``stability`` bench prints the open-loop gain.
   * - 3
     - A Gf linear over 0.75 V needs 7.5 to 15 nA in each branch, which costs
       33 to 67 e rms at the input.
     - costs noise margin
     - Cs2 and Cf2 scaled five times (1.25 pF and 100 fF, Gf about 100 nS).
       The second review changed Gf again (case 2 below).
     - ``noise`` bench per-device contributions. Gain at 7000 to 20000 e: not
       yet run (linearity record of the model).
   * - 4
     - Gf's output mirrors set the shaper baseline, so their mismatch moves
       ``out_sh`` by 13 to 34 mV sigma and leaves ``hit`` high at rest in many
       channels.
     - blocks threshold dispersion
     - A separate slow baseline holder sets the DC level of ``out_sh``; Gf stays
       small and fast.
     - Row ``baseline_offset`` (30 mismatch samples, sigma at most 2 mV); row
       ``threshold_dispersion``.
   * - 5
     - The nulling mirror's own mismatch at 1 nA (20 to 90 pA sigma) is far
       beyond the 4 pA that the proportional reset loop absorbs within 50 mV.
     - blocks real use at 1 nA
     - None within the specified architecture. ``inull`` must be trimmed per
       channel, which the datasheet will state. An on-chip leakage servo is the
       first mode planned beyond the specification.
     - Leakage under 30 mismatch samples at 200 pA and 1 nA, ``make records``,
       recorded in doc/corners.rst.
   * - 6
     - ngspice's default gmin of 1 pS on each junction adds about 2 pA to the
       reset tail, so the decay in simulation is 28% off silicon.
     - costs recovery margin
     - Every deck sets ``gmin=1e-15`` and checks its operating point.
     - Every bench; row ``reset_decay`` (150 to 300 us at every corner). Decay
       at both gmin values, ``make records``, recorded in doc/corners.rst.
   * - 7
     - The reset pair is a tanh, so 50 mV is reached at about 4 pA of residual
       input current, not at a linear 5 pA.
     - costs leakage margin
     - Residual budget of 3.5 pA at ff, with gmin and junction currents counted.
     - Row ``leakage`` at every corner. Runs with ``inull`` 3.5 pA off
       ``ileak`` at ff_1v98_70C, ``make records``, recorded in doc/corners.rst.
   * - 8
     - With hysteresis centred on ``vth``, the rising trip is half the
       hysteresis higher, so a ``vth`` set for 350 e fires at 420 to 440 e.
     - cosmetic
     - The threshold is the rising trip point, and ``vth`` is set for it.
     - ``threshold`` bench; row ``threshold_dispersion``.
   * - 9
     - At 8 uA the shaper amplifier needs gm/Id of about 4, and its output floor
       rises above the 0.45 V baseline.
     - blocks gain
     - Amplifier at about 4 uA, gm/Id near 8. With the integration moved ahead
       of the virtual ground (case 1 below), its own loop only needs to be fast.
     - Row ``headroom``; open-loop gain printed by the ``stability`` bench.
       Transient at 20000 e at ss: not yet run.
   * - 10
     - The first noise budget used gamma of 2/3 and left out the input's and
       the load's 1/f noise.
     - costs noise margin
     - Budget redone with the cards' values (190 e fwhm at tt).
     - ``noise`` bench at every corner, with per-device contributions.
   * - 11
     - tau_d and tau_i grow together when hot with res and cap high, so the
       peaking time reaches about 1.3 us at that crossing.
     - costs peaking margin
     - Nominal peaking 0.95 us.
     - Row ``peaking``. Every row at the five crossings, ``make crossings``,
       recorded in doc/corners.rst.
   * - 12
     - At 0.5 V common mode and 1.62 V, ss, 0 C an NMOS pair has no room for
       its tail and a PMOS pair keeps about 0.2 V.
     - costs margin
     - PMOS pairs in weak inversion wherever the common mode is near 0.5 V.
     - Row ``headroom`` at ss_1v62_0C.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gf and Cf2 closing around the amplifier whose own bandwidth makes tau_i
       give a resonant pair (Q near 1), not a CR-RC: 55 mV per 1000 e and a 16%
       undershoot at equal time constants.
     - blocks gain and recovery
     - The integration is moved ahead of the virtual ground as a res_high_po
       resistor in series with Cs2 (540 kOhm), and the amplifier runs at 87 uS
       so that its own loop crosses near 3 MHz.
     - Rows ``gain``, ``peaking``, ``recovery`` and ``retrigger``.
   * - 2
     - A Gf that saturates near 0.15 V lets the output run towards 1.6 V at
       20000 e, so the gain expands and then clips from about 11000 e.
     - costs range
     - Gf is a degenerated PMOS pair that senses a fifth of ``out_sh`` and
       copies its currents 3:1, with about 110 nA per output branch, so it
       stays linear to 0.74 V. In the shaper's block testbench 20000 e gave
       19.5 times the 1000 e peak.
     - Row ``recovery`` (7000 e). Linearity 0 to 20000 e in the channel: not
       yet run (model record).
   * - 3
     - A threshold search that reloads the circuit redraws the mismatch at
       every step and pulls the spread towards the mean.
     - blocks threshold dispersion
     - The search changes the pulser with ``alter``, which needs no reload. The
       one reload before the search keeps the sample, as signoff holds a run's
       mismatch across ``reset``: sample 12 read the same ``out_sh`` before
       and after it, and its search gave 330.078 e in three runs.
     - ``threshold`` bench; row ``threshold_dispersion``.
   * - 4
     - A comparator that loses its hysteresis passes every transient row, yet
       retriggers on silicon, where noise rides on a slowly falling pulse.
     - blocks no-retrigger
     - Both trip points are measured, with a floor on their difference. The
       recovery bench adds about 3 mV rms of shaped, seeded noise on the
       threshold side.
     - Rows ``hysteresis`` (every corner) and ``hysteresis_mismatch`` (30
       samples); row ``retrigger``.
   * - 5
     - The regulated cascode's own loop has no stability check, and a marginal
       inner loop hides behind a healthy outer one.
     - costs stability margin
     - Its loop gain is measured by double injection at the auxiliary
       amplifier's output, with and without the detector.
     - Row ``cascode_stability`` at every corner, on the extracted core.

Review after the first landing
------------------------------

The channel as first landed was run at five crossings of the specification's
ranges, and its netlists, decks and waveforms were read. The revised plan (drawn
core, crossings, start-up) was then read by one reviewer who had only the
specification and the plan. Findings 13 to 17 come from that reading, 18 to 24
from the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Cs2 built from Cf's units leaves Cf2's own plate edge in the gain and
       moves tau_i/tau_d, so the passives alone spread the gain wider than its
       window (x0.859 to x1.174 against 1.35 for the whole window).
     - blocks gain at the passive crossings
     - Cf is five 100 fF units in series, so only one 7 um plate's area and
       edge stay in 1/Cf. Cs2 and Cf2 share one large unit of their own, so
       their ratio and tau_i/tau_d are exact.
     - ``make crossings`` (doc/corners.rst); row ``gain`` at the five corners
       of the sign-off.
   * - 14
     - The preamplifier's closed-loop output resistance (about 66 kOhm at tt)
       sits in series with R_i, so a model built from a shaper driven from
       50 ohm reads 4.5 to 7% high.
     - blocks model agreement
     - The model takes R_out from an AC run of the core alone at each corner
       (58 to 87 kOhm), and tau_i from the shaper driven through R_out. The
       shaper uses R_out on purpose: R_i is 228 kOhm, so R_out is about a
       quarter of tau_i and narrows the peaking spread, because it follows
       neither passive corner.
     - Row ``model_agreement`` at the five corners (0.35 to 1.02%,
       doc/model.rst); planted fault ``pre_out_load``.
   * - 15
     - Start-up is set by the holder, whose capacitor tied to vdd starts at the
       wrong rail and holds ``hit`` high for about 0.5 s; the vdd tie also
       turns a supply step into current into ``sum``.
     - costs start-up margin; false hits
     - The holder capacitor goes to vss. The start-up bench prints the reset
       and holder times apart, and a run with 3 pA of trim residual is
       recorded.
     - Row ``startup`` (locked, at most 1000 ms) at every corner; supply-step
       record (doc/corners.rst).
   * - 16
     - The input device's 20 fingers contacted at one end give about 46 ohm of
       gate resistance, which a capacitance-only extraction does not see.
     - costs noise margin
     - Every finger is contacted at both ends, with the top and bottom gate
       bars joined in met3 over the device. The remaining 15 ohm (poly and
       contacts) is estimated at about 6% of the series white noise power,
       stated beside the noise figure in the README.
     - layout/core.py, read for it; row ``noise`` on the extracted core.
   * - 17
     - MOS capacitors drawn under the poly resistors cannot be made in a single
       poly process, and 6000 um^2 were missing from the core's area.
     - DRC stop
     - The MOS capacitors sit beside the resistor serpentines.
     - DRC of signoff/core.toml (Magic and KLayout).
   * - 18
     - The gain leaves its window at three crossings and the peaking time at
       two.
     - blocks gain and peaking over the range
     - Finding 13, the shaper re-centred on the extracted core, peaking
       centred near 1.0 us.
     - ``make crossings``; rows ``gain`` and ``peaking`` at the five corners.
   * - 19
     - At ff, 1.98 V, 0 C no operating point is found at zero leakage, and
       five benches stop.
     - blocks every row at that crossing
     - An unfinished start, not a second stable state: the net current into
       ``in`` crosses zero once, and a 2 s power-up lands on the same point.
       The solver's fallback now runs for 2 s (doc/failures.rst).
     - ``make crossings``; row ``startup``.
   * - 20
     - benches/started.ctl read ``pre_out`` at the first point of the
       transient, which the start pins, so it could never fail.
     - a check that cannot fail
     - ``pre_out`` is compared with the operating point just before the first
       pulse, and the run stops when it has moved by more than 1 mV.
     - Every transient bench (benches/started.ctl).
   * - 21
     - The noise bench printed only totals, while this table said it printed
       each device's contribution.
     - a false claim; costs noise margin
     - The bench measures the gain first and runs ``.noise`` on a probe scaled
       to electrons, so every contribution prints in e rms. The shaper's share
       of the output noise power fell from 29% to 18% at tt.
     - Noise bench log; README noise paragraph.
   * - 22
     - Hysteresis falls to 2.2 mV in one mismatch sample at the fast
       crossings, where the mismatch row ran only at tt; ``hit`` stays high
       about 4 us after 700 e.
     - costs retrigger margin; dead time
     - Comparator loads at W/L of 1 and 32 um^2 with four times the tail. The
       late release is the latch's slow regeneration near its falling trip; the
       width of ``hit`` against charge is recorded as the dead time.
     - Row ``hysteresis_mismatch`` at tt and ff_1v98_70C; dead-time record
       (doc/corners.rst).
   * - 23
     - The reset loop and the baseline holder are feedback loops whose
       stability no row showed.
     - a requirement not shown
     - Both are opened at the gate that senses them, where the series source
       alone gives the loop gain.
     - Rows ``reset_stability`` and ``holder_stability`` at every corner.
   * - 24
     - A 2 mV step on vdd with a 10 ns edge drives ``out_sh`` to the rail and
       fires ``hit``, and ``out_sh`` is still 15 mV high 380 us later.
     - blocks use on a shared supply
     - The holder capacitor goes to vss (finding 15). The input device is
       referenced to vdd, so a supply step still draws Cdet·dV through Cf; the
       supply noise allowed at the input device is stated from the record.
     - Supply-step record at tt, ss and ff (doc/corners.rst).

Review after the model landed
-----------------------------

The channel with its model was run as a new user would (a fresh clone, an empty
HOME, ``.ci/run`` and the README's commands), and its netlists, decks, layout
script and documents were read. Findings 25 to 32, 34, 37 and 38 come from that
review. The change of the input's supply (``vdd_in``, below) changes the
architecture, so the specification and the plan with that change were then read
by one reviewer who had nothing else, working concrete cases through by hand;
findings 39 to 48 are that reviewer's, and the cases that held are listed after
the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The falling trip lay about 3.4 mV above the resting ``out_sh`` against
       1.66 mV sigma of comparator and holder offset, so about 2% of channels
       would keep ``hit`` high after a pulse or chatter on the noise. No row
       saw ``hit`` fall: the threshold bench reads ``hit`` at rest only where
       the latch's node sets put it.
     - blocks real use
     - A 140 um^2 input pair, 1.5 times the tail current and a cross-coupled
       ratio of 1.072 (hysteresis 5.36 mV at tt); ``vth`` set for 350 e. The
       falling trip clears the rest by 4.15 sigma at the worst corner,
       ss_1v62_0C
       (doc/corners.rst, "Falling trip and baseline"). A first cut at twice
       the tail current left the tail source under the headroom row's 50 mV
       at ss_1v62_0C, and a wider pair lengthened the peaking time at
       ss_1v62_70C_rchigh past its limit (doc/failures.rst).
     - Row ``release`` (``hit`` low within 10 us of 700 e, 30 samples at tt
       and the two fast corners, no node set on the latch); row
       ``hysteresis_mismatch``.
   * - 26
     - The locked ``retrigger`` row draws one noise record a corner with
       2.9 mV rms on ``vth`` everywhere, while ``out_sh`` carries 3.5 mV rms at
       ff_1v98_70C; five draws see a 2% retrigger rate about one time in ten.
     - a row too weak for its claim
     - The release bench puts on ``vth`` a seeded gaussian whose rms is that
       corner's ``.noise`` rms at ``out_sh``, with the sample's own seed.
     - Row ``retrigger_mismatch`` (one hit for 7000 e in each of 30 samples at
       tt and the two fast corners).
   * - 27
     - ``in`` followed vdd through the input device's held Vsg: 1 mV on vdd was
       about 19500 e, and every bench had an ideal supply.
     - blocks use on a shared supply
     - The input device and its whole reference on ``vdd_in``, with the
       detector returned there; every bench drives both supplies through
       1 ohm.
     - Row ``supply_rejection`` and ``supply_rejection_hits`` at every corner;
       the supply record (doc/corners.rst, "Supply steps").
   * - 28
     - The model's large-signal curve was the preamplifier's alone and its trip
       came from a slow ramp: it fired at 303 e against 338 e for the
       transistors, and its efficiency record put the 50% point at 218 e.
     - records misstate the chip
     - The curve is the shaper's output driven by the preamplifier's own
       steps, and the rising trip is set where the model fires at the charge
       that the channel's threshold search finds.
     - Rows ``model_agreement`` and ``model_agreement_20ke`` at every corner;
       the model bench prints both thresholds, which are equal by
       construction (doc/model.rst, "Threshold"); ``make linearity`` and
       ``make efficiency`` (doc/model.rst, doc/records.rst).
   * - 29
     - The planted fault ``reset_pair_swapped`` looked as if it were caught
       only where the operating point falls back to a transient.
     - none
     - None needed: the fault's run fails the leakage row at every corner and
       every dark current.
     - The fault run of ``.ci/run``.
   * - 30
     - ``.ci/run`` failed on a fresh machine: tools/curves.py imports
       matplotlib, which nothing installed.
     - blocks CI on a fresh machine
     - ``.ci/run`` installs NumPy and matplotlib when the Python lacks them,
       and checks that both import.
     - ``.ci/run`` on a clean clone with an empty HOME; the install step run
       in a fresh virtual environment.
   * - 31
     - ``make main`` failed in a fresh clone: the channel's configuration names
       the core's layout, which ``main`` did not build.
     - blocks the first command
     - ``main`` depends on ``layout``.
     - ``make main`` from a fresh clone with an empty HOME.
   * - 32
     - The decks held and read the core's inner nets by the names that
       extraction gives them, so no deck ran on the schematic; the log parser
       existed three times and hit efficiency was defined twice.
     - a view lost; code that can disagree with itself
     - The two filtered bias gates are nets of the core, labelled in its
       layout, and the decks hold only those and the ports. tools/printed.py
       is the one parser; the model holds the one definition of efficiency.
     - Gain, peaking and noise at tt on both views (doc/corners.rst,
       "Schematic and extracted core"); tests/test_printed.py.
   * - 34
     - A ``vdd_in`` for the input device and its resistors alone would leave
       XMS (20 pF from ``shift_gate``) on vdd, so a 10 mV step would still
       move the input drain by about 9 mV; and 1 ohm of supply wiring lowers
       ``in`` by 0.18 mV where the headroom row kept 0.5 mV.
     - the supply row would fail
     - The whole reference (XRR, XMR, XRX, XRS, XMS, XMP, XRP) is on
       ``vdd_in``. The nulling sink became a wide-swing mirror with a bias
       branch of its own, which keeps its output cascode about 410 mV.
     - Rows ``supply_rejection`` and ``headroom`` at every corner.
   * - 37
     - The new rows, each with transients of its own, would add about 570
       transients to the threshold search's 240 and take CI past 30 minutes.
     - CI past its limit
     - One transient a sample (700 e, then 7000 e) gives the release and the
       retrigger figures; the supply rows are one transient a corner.
     - The time of ``.ci/run`` in the README (25 min 51 s on commit 0b1dba8, eight
       cores).
   * - 38
     - In a transient under mismatch at ff_1v98_70C, 3 of 30 samples stopped at
       the 1 mV start check.
     - a 30-sample row loses samples
     - ``in`` reaches the transient's start with all its digits (the six that
       ngspice passes and their remainder); the pulses of the release bench
       fall between the noise's steps, after an edge on a step stopped 6 of 30
       samples with a time step too small.
     - Rows ``release`` and ``retrigger_mismatch`` with every sample measured.
   * - 39
     - If the auxiliary amplifier or its level shift stayed on vdd, the input
       drain would still be held from vdd.
     - would undo the split
     - None needed: every PMOS of the preamplifier, the cascode and the
       auxiliary amplifier has its source and well on ``vdd_in``
       (cells/preamp.spice).
     - LVS of the core against that netlist.
   * - 40
     - Nothing ties ``vdd_in`` to vdd, and the plan gives no allowed
       difference between them.
     - a use left open
     - The datasheet asks for ``vdd_in`` at vdd's voltage, from the same
       regulator, decoupled on the chip. A static difference was not run.
     - Not run.
   * - 41
     - The power row must count both supplies.
     - would understate the power
     - The power bench sums the currents of ``vdd`` and ``vdd_in``.
     - Row ``power``.
   * - 42
     - A filter for ``vdd_in`` cannot be built on the chip at these currents;
       the chip can only decouple it, so ``vdd_in`` needs its own limits for
       noise and steps, in electrons per millivolt.
     - a requirement not stated
     - The supply record gives the charge per millivolt of ``vdd_in`` and the
       datasheet's supply note states the noise and step that ``vdd_in`` may
       carry.
     - The supply record (doc/corners.rst, "Supply steps").
   * - 43
     - A filter capacitor returned to the wrong rail turns a supply step into
       a gate step.
     - would fail the supply row
     - None needed: XMS, the level shift's filter, is on ``vdd_in`` with the
       devices it biases, and XMC, the load gate's, on vss with the load.
     - Row ``supply_rejection``.
   * - 44
     - "No hit" after a supply step is weak: a step can move ``out_sh`` well
       short of the threshold and still bias every later pulse.
     - a row too weak
     - ``supply_rejection`` also holds ``out_sh`` within 2 mV of its baseline
       from 50 us after each step, and the supply record prints each step's
       excursion at ``pre_out`` and ``out_sh`` as charge.
     - Row ``supply_rejection``; the supply record.
   * - 45
     - Start-up now depends on the order of the two supplies and on the
       detector's side of the trim residual.
     - costs start-up margin
     - None needed: the start-up bench takes the supplies' lag as a parameter.
     - Start-up record with ``vdd_in`` 100 ms before and after vdd, and with
       a trim residual (doc/corners.rst, "Start-up").
   * - 46
     - In weak inversion the wide-swing bias branch needs a large ratio, or its
       lower devices fall out of saturation.
     - would fail the headroom row
     - The bias branch runs a narrow diode of eight devices in series at four
       times ``inull``, so the lower devices keep 0.12 to 0.15 V against about
       40 mV of Vdsat.
     - Row ``headroom`` at every corner.
   * - 47
     - The reset pair's n-well on vdd couples a vdd step into ``in`` through
       its drain junction: 1 to 2 fF is 60 to 120 e per 10 mV.
     - costs supply rejection
     - Not changed: 10 mV on vdd moves ``pre_out`` by 2.1 to 2.6 mV
       (270 to 300 e) and ``out_sh``
       by 3.1 mV at most, with no hit at any corner, against the 350 e threshold.
       Moving the pair's well to ``vdd_in`` is left for the redrawing of the
       blocks.
     - Row ``supply_rejection``; the supply record.
   * - 48
     - The redrawn core must keep every moved body on ``vdd_in``, with its own
       well, guard and the n-well spacing, or it risks latch-up.
     - blocks the drawn core
     - The core is redrawn with ``vdd_in`` as a pin of its own and its wells.
     - DRC in Magic and KLayout and LVS in netgen (``signoff run
       signoff/core.toml``).

Cases that the reviewer worked through and found sound: the nulling sink on
vss, the reset loop's tail mirror (about 13 e for a 10 mV step), the baseline
holder, the comparator's trip, which sees vdd only through its own supply, and
the 0.18 mV that 1 ohm drops at 180 uA.

Review after the repairs
------------------------

Main at 96d470d was run from a fresh clone with an empty HOME (SIGNOFF PASS on
both configurations), the crossings and the retriggers were run beyond CI, and
the repaired netlists, decks and documents were read. The plan for the next
repairs was then read by one reviewer who had only the specification and the
plan. Findings 49, 50 and 53 come from the runs and the reading, 55 to 58 from
the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - The peaking time reads 1.2913 us at ss_1v62_70C_rchigh and 1.2971 us at
       the crossing ff_1v98_70C_rchigh against 1.3 us, and 0.807 us at
       ff_1v98_0C_rclow against 0.75 us; the gain reads 30.33 mV/ke at
       ff_1v98_70C_rchigh against 29.75. The repaired comparator's larger pair
       adds about 0.15 to 0.2 pF on ``out_sh`` and feeds part of the latch's
       swing back through its gate-drain overlap, and ``make crossings`` was
       not run again after it.
     - a specification row within 0.2% of its limit at a crossing
     - The shaper's time constants are about 3.5% lower, centred with an
       allowance on ``out_sh`` for the trim DAC and the drawn comparator, so
       that the peaking time keeps 3% of its window at both ends at all eight
       corners.
     - Rows ``peaking`` and ``gain`` at the five corners; ``make crossings``
       at all eight (doc/corners_table.rst).
   * - 50
     - The release bench took its noise on ``vth`` from ``.noise`` with no dark
       current, while the channel runs with 200 pA, about 1.26 times the rms.
       It counted rises only after the second pulse, so a ``hit`` stuck high
       after 7000 e read as one hit, and chatter on the 700 e pulse only
       lengthened the release time.
     - a row too weak for its claim
     - The noise comes from ``.noise`` with 200 pA of dark current and its shot
       noise. The 700 e pulse must give exactly one rise and ``hit`` must be
       low at the end, and a retrigger is a rise after ``hit`` falls and
       before ``out_sh`` is back within 2 mV of its baseline.
     - Rows ``release`` and ``retrigger_mismatch`` (30 samples at tt and the
       two fast corners).
   * - 53
     - The README and the datasheet gave ``vth`` as 0.5074 V, from the
       comparator's W=240 pair, where the benches apply 0.50755 V. The shaper's
       step bench kept the latch node sets from before the comparator's repair,
       the bias-loss record's supply column came from the earlier mean over
       time points, and the model's threshold column equals the transistors'
       by construction.
     - documents misstate the runs
     - Each corrected from a run: ``vth`` from benches/values.spice, the node
       sets from benches/latch.spice with the model bench run again at tt, the
       bias-loss record run again, and the model's threshold stated as set
       from the channel's own search.
     - The README and the datasheet's bench values; doc/model.rst, "Threshold"
       and "Fitting the shaper"; doc/corners.rst, "A bias pin at zero".
   * - 55
     - Ten 7000 e pulses 20 us apart carry 56 pA of mean current, ten times what
       the reset loop removes, so ``pre_out`` walks towards its rail and each
       pulse's undershoot (about 3.3 mV at ``out_sh``) shields the next.
       Independent pulses need about 0.5 ms each, hundreds of CPU-minutes a
       corner.
     - a row that reads optimistic, or runs past the CPU budget
     - One pulse a sample on the transistors. Long pulse counts are left to the
       model.
     - Row ``retrigger_mismatch``, one 7000 e pulse in each sample.
   * - 56
     - With 200 pA the rising trip is 3.4 to 3.9 sigma of the noise above the
       baseline, so stray hits at rest fall inside any window after a pulse.
       Counting every rise as a retrigger fails a perfect comparator and pushes
       towards a higher threshold.
     - a row that fails by construction
     - A rise counts as a retrigger only while ``out_sh`` is still on the
       pulse's tail, more than 2 mV above its baseline after ``hit`` falls.
       Stray hits at rest are printed apart.
     - Rows ``release`` and ``retrigger_mismatch``.
   * - 57
     - ``vth`` is fixed for 350 e (the rising trip about 12.1 mV above the
       rest) and the falling trip must stay 4 sigma of offset (about 5.6 mV)
       above the rest, so the static hysteresis cannot grow past about 6.5 mV.
       In weak inversion it also follows n·U_T with temperature, not the
       process corner.
     - a fix that would fight the release row
     - The comparator changes only if the new count shows retriggers, and then
       by a hysteresis held larger for a few microseconds after ``hit``
       falls, with the falling trip left where it is.
     - Rows ``release`` and ``retrigger_mismatch``.
   * - 58
     - Centring the peaking time leaves about 48 ns at the top of its window
       (about 160 fF on ``out_sh``), and the comparator will change again
       (trim DAC, drawn cross-quads and wiring), at a crossing that CI does
       not run, as it did with the larger pair.
     - the peaking row at a crossing again
     - The centring keeps an allowance on ``out_sh`` for those loads
       (finding 49). Any change to the netlist of the shaper or the comparator
       reruns ``make crossings`` and regenerates doc/corners_table.rst before
       it lands (README, "Running it").
     - Rows ``peaking`` and ``gain``; ``make crossings``
       (doc/corners_table.rst).
   * - 59
     - At 200 pA the cascoded sink's ``.noise`` exceeds 2qI, so the model's
       237 e fwhm and 99.95% at 700 e overstate the channel.
     - overstated figures
     - Stated as the model's.
     - doc/model.rst, doc/datasheet.rst; not run: no bench compares them.
