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
     - Leakage under 30 mismatch samples at 200 pA and 1 nA: not yet run
       (record of the corner and mismatch stage).
   * - 6
     - ngspice's default gmin of 1 pS on each junction adds about 2 pA to the
       reset tail, so the decay in simulation is 28% off silicon.
     - costs recovery margin
     - Every deck sets ``gmin=1e-15`` and checks its operating point.
     - Every bench; row ``reset_decay`` (150 to 300 us at every corner). Decay
       at both gmin values: not yet run.
   * - 7
     - The reset pair is a tanh, so 50 mV is reached at about 4 pA of residual
       input current, not at a linear 5 pA.
     - costs leakage margin
     - Residual budget of 3.5 pA at ff, with gmin and junction currents counted.
     - Row ``leakage`` at every corner. Runs with ``inull`` 3.5 pA off
       ``ileak``: not yet run.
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
     - Row ``peaking``. Gain bench at the crossings: not yet run.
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
     - Row ``cascode_stability`` at every corner. On the extracted core: not
       yet run.
