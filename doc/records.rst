Records of the channel's curves
===============================

The sign-off rows hold the channel at one point: 1000 e, a 3 pF detector, a
charge that arrives as a step. The records here show how it behaves away from
that point. Noise is taken against the detector's capacitance, the shaped peak
for a real BGO light pulse is compared with the step, the peak is followed up
to 20000 e, and the hit efficiency is measured around the threshold. Each
record is a make target outside CI. It writes a CSV and a PNG into doc/, both
naming the commit that made them, and a point that fails to simulate stays in
the CSV as failed. Every transistor figure below is from the extracted core
with the other blocks on their schematics. The noise and BGO records were made
on commit eb207cc, before the model was merged, and were not made again after
the comparator's repair and the move of the input device to ``vdd_in``. The
sign-off's noise row at tt reads the same 188.4 e fwhm on commit 48fe993 as
it did then.

Noise against detector capacitance
----------------------------------

``make noise-cdet`` runs the noise bench at tt_1v80_27C with 0, 1, 3, 5 and
10 pF on ``in`` and no dark current. As in the sign-off row, the noise is an
estimate from ``.noise`` at ``out_sh`` over the gain of a transient in the same
run, so each point carries its own gain. A straight line is fitted in the form of
Table 1 of the reference design (A 16-Channel Charge Sensitive Amplifier IC
for a PIN Photodiode Array Based PET Detector Module, section 4), noise in e
fwhm against capacitance in pF:

    noise = 75.1 + 38.1 C  (e fwhm, 0.99 us peaking)

The fit takes the 1, 3, 5 and 10 pF points and leaves out the 0 pF point, as
the reference does with its own, though for another reason. The noise adds in
quadrature a part that grows with the whole input capacitance (the detector's,
the input device's own and the wiring's) and a part that does not (the load,
the shaper and the reset loop), so the curve bends below 1 pF and the 0 pF
point (83.5 e) lies 8 e above the line. From 1 to 10 pF the line is within 1 e
of every point.

.. list-table::
   :header-rows: 1

   * - Detector (pF)
     - Noise (e rms)
     - Noise (e fwhm)
     - In the fit
     - Line (e fwhm)
   * - 0
     - 35.5
     - 83.5
     - no
     - 75.1
   * - 1
     - 48.3
     - 113.8
     - yes
     - 113.2
   * - 3
     - 80.0
     - 188.4
     - yes
     - 189.4
   * - 5
     - 113.0
     - 266.0
     - yes
     - 265.6
   * - 10
     - 193.7
     - 456.2
     - yes
     - 456.1

From ``make noise-cdet`` on commit eb207cc (doc/noise_cdet.csv). The reference
gives 173 + 13 C at 1 us, where its C includes 0.9 pF of board trace. The
channel's intercept is lower and its slope about three times steeper, so the channel is
quieter up to about 4 pF and noisier beyond. At the 3 pF of its photodiode it
reads 188 e against the reference's 212 e. The steeper slope goes with the
input branch, about 180 uA here against about 1 mA in the reference.

.. image:: noise_cdet.png

BGO pulse against a step
------------------------

The photodiode does not deliver its charge at once. BGO emits with a decay of
about 300 ns, so the current into ``in`` is an exponential, and a shaper of
about 1 us peaking catches a little less of it than of a step (the ballistic
deficit). ``make bgo`` runs benches/bgo.sp at the three locked corners. The
deck first sends 2000 e as a step through the 20 fF test capacitor, as the
gain bench does, and then, from the same operating point, the same charge as
a current source into ``in`` with a 1 ns rise and a 300 ns decay. The deck
integrates that current and finds 1999.5 e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step peak (mV)
     - BGO peak (mV)
     - Deficit (%)
     - Step peaking (us)
     - BGO peaking (us)
   * - tt_1v80_27C
     - 69.82
     - 65.22
     - 6.59
     - 0.990
     - 1.348
   * - ss_1v62_0C
     - 62.07
     - 59.01
     - 4.94
     - 1.152
     - 1.512
   * - ff_1v98_70C
     - 76.96
     - 70.25
     - 8.72
     - 0.854
     - 1.205

From ``make bgo`` on commit eb207cc (doc/bgo.csv). The deficit grows as the
peaking time shortens, from 4.9% at ss_1v62_0C to 8.7% at ff_1v98_70C, and the
BGO peak comes about 0.36 us after the step's. For comparison, an ideal
CR-RC with the same peaking time and a tau_i/tau_d of 1.2 loses 5.3% by
calculation. The 350 e threshold, which the test capacitor sets as a step,
therefore stands for about 375 e of BGO light at tt.

.. image:: bgo.png

Gain linearity
--------------

``make linearity`` runs the gain bench at 1000, 7000 and 20000 e at the three
locked corners, and the model without its noise from 0 to 20000 e in steps of
500 e. Each model pulse comes 2 ms after the last, so that the preamplifier's
reset decay has gone. The model's parameters come from its own bench at the
same corner, in the same make run. The gain bench prints the shaped peak in mV
for the charge that it is given, under a name per 1000 e because the sign-off
row runs it at 1000 e.

The model's integral non-linearity is the largest deviation of a model point
from the least-squares line through all 41 model points of its corner, in
percent of the model's peak at 20000 e. It is 0.59% at tt_1v80_27C, 1.81% at
ss_1v62_0C and 1.02% at ff_1v98_70C, each at 20000 e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model non-linearity (%)
     - Model per 1000 e at 1000 / 7000 / 20000 e (mV)
     - Transistors per 1000 e at 1000 / 7000 / 20000 e (mV)
     - Transistors at 20000 e from the model's line (%)
   * - tt_1v80_27C
     - 0.59
     - 34.77 / 34.72 / 34.09
     - 34.60 / 34.57 / 33.99
     - -0.85
   * - ss_1v62_0C
     - 1.81
     - 30.89 / 30.64 / 28.98
     - 30.79 / 30.62 / 28.94
     - -1.96
   * - ff_1v98_70C
     - 1.02
     - 38.45 / 38.29 / 37.13
     - 38.10 / 38.01 / 37.12
     - -1.05

From ``make linearity`` on commit 48fe993, with the threshold bench as it is
on commit 6ca9670 (doc/linearity.csv). The model takes its large-signal
curve from the shaper driven by the preamplifier's own step at each charge
(doc/model.rst), so the compression of both blocks is in it. At 1000 e the
model lies 0.33% to 0.93% above the transistors, as in the row
``model_agreement``, and at 20000 e 0.03% to 0.27% above, as in
``model_agreement_20ke``. From 1000 to 20000 e the peak per 1000 e falls by
1.7% at tt, 6.0% at ss_1v62_0C and 2.6% at ff_1v98_70C for the transistors, and
by 2.0%, 6.2% and 3.5% for the model. Most of the loss is the shaper's, which
is worst at ss_1v62_0C, the corner of the lowest supply. At ff_1v98_70C the
model's fall is 0.9 points larger only because it reads 0.93% high at 1000 e.

.. image:: linearity.png

Hit efficiency
--------------

``make efficiency`` runs the model bench at tt_1v80_27C and measures the
model's S-curve with its parameters: 21 charges from 0 to 1000 e in steps of
50 e, each by the model's one definition of hit efficiency (doc/model.rst).
That is 2000 pulses 100 us apart with the model's noise and 200 pA of nulled
dark current, a pulse detected when ``hit`` rises within 3 us after it, and a
seed one more than the charge. The 50% point and the width come from a weighted
probit fit to the points with 2.5% to 97.5% detected, because stray hits set a
floor and a ceiling that are not the S-curve. The rate of stray hits is taken
at zero charge, and both thresholds come from the same model bench run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - 50% point, model with noise
     - 246.5 e
   * - Width of the S-curve (rms)
     - 98.8 e
   * - Threshold of the model without noise
     - 353.5 e
   * - Threshold of the transistors (threshold search, nominal sample)
     - 353.5 e
   * - Efficiency at 400 e and at 700 e
     - 94.75% and 99.95% (1999 of 2000)
   * - Stray hits at zero charge
     - 577 in 200 ms, 2.9 kHz (95% upper bound 3.09 kHz)

From ``make efficiency`` on commit 48fe993, with the threshold bench as it is
on commit 6ca9670 (doc/efficiency.csv). The model's
rising trip is set where the noiseless model fires at the charge of the
channel's own threshold search, so the two thresholds agree. (The search
resolves about 4 e, and ``vth`` is set for 350 e.) The width agrees with the
model's noise with 200 pA of dark current, 100 e rms. The 50% point lies 107 e,
about one rms of the noise, below the threshold. A pulse is detected if ``hit``
rises anywhere near its peak, where the noise has several independent chances
to lift it over the trip, so half the pulses are caught well below it. The
trip sits 12.3 mV, 3.5 rms of the noise, above the baseline, which gives the
2.9 kHz of stray hits with no charge. These set the floor of 1.35% at zero
charge (a stray hit within 3 us of a pulse) and keep the efficiency between
99.8% and 100% from 550 e up (a pulse that arrives while ``hit`` is still high from a stray
hit is missed). The record's 700 e point is the run of the row
``efficiency_700e``, and ``tools/curves.py`` fails the record if the two differ.

.. image:: efficiency.png
