Design failures
===============

Each failure met while designing the channel, with its cause and the fix. The
runs named here are block testbenches outside the project unless a bench of
``benches/`` is named.

Preamplifier
------------

False operating point
   With only the 100 pS reset transconductance pinning ``in``, the first
   operating point put ``in`` at -5.8 kV. The solver had found a solution of the
   almost open node. Fixed with a ``.nodeset`` of ``in`` and ``pre_out`` in the
   benches.

Drift in a quiet transient
   ``pre_out`` drifted 4.5 mV in 3 us with no input. The default ``vntol`` left
   ``in`` 20 uV off its equilibrium, which 92 dB of loop gain turns into a slow
   ramp, and it looked at first like a 2% loss of charge gain. Fixed with
   ``reltol=1e-5 vntol=1e-10 abstol=1e-16`` in every deck that judges the
   preamplifier.

Load out of saturation
   The load's current source sat below its Vdsat (0.33 V against 0.37 V).
   Fixed by lifting the cascode gate with a resistor in the bias line, and by
   widening and degenerating the current source.

Auxiliary sink out of saturation at ss
   The NMOS sink of the level-shifted auxiliary amplifier fell out of
   saturation at 1.62 V, 0 C. Fixed with wider level-shift PMOS devices, each
   in its own well, and a resistor in place of the sink.

Noise of 128 e rms in the first cut
   The auxiliary amplifier's currents reached the input branch almost one to
   one through the common-gate sense, the load was too noisy, and its 2 MOhm,
   20 pF gate filter too weak. Fixed by filtering the level-shift diode,
   degenerating the auxiliary mirror, a wider degenerated load with a 4 MOhm,
   30 pF filter, and a shorter input device (L of 0.35 um did better than 0.5
   and 0.7 um).

Inner loop at 22 degrees with no detector
   Once the auxiliary amplifier was quieter its gain rose, and the inner loop
   crossed near 17 MHz. Fixed with 0.5 pF of MIM on the auxiliary output.

Charge gain 2.3% low at ff
   With an L of 1 um the load cascode's output resistance was too low at ff.
   Fixed with L of 2 um.
