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
on commit eb207cc, before the model was merged; the merge changed no cell and,
of the decks that they use, only the order in which the noise bench prints.

Noise against detector capacitance
----------------------------------

``make noise-cdet`` runs the noise bench at tt_1v80_27C with 0, 1, 3, 5 and
10 pF on ``in`` and no dark current. As in the sign-off row, the noise is an
estimate from ``.noise`` at ``out_sh`` over the gain of a transient in the same
run, so each point carries its own gain. We fit a straight line in the form of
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
gives 173 + 13 C at 1 us, where its C includes 0.9 pF of board trace. Our
intercept is lower and our slope about three times steeper, so the channel is
quieter up to about 4 pF and noisier beyond. At the 3 pF of our photodiode it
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
percent of the model's peak at 20000 e. It is 0.17% at tt_1v80_27C, 0.12% at
ss_1v62_0C and 0.45% at ff_1v98_70C, each at 20000 e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model non-linearity (%)
     - Model per 1000 e at 1000 / 7000 / 20000 e (mV)
     - Transistors per 1000 e at 1000 / 7000 / 20000 e (mV)
     - Transistors at 20000 e from the model's line (%)
   * - tt_1v80_27C
     - 0.17
     - 35.06 / 35.04 / 34.88
     - 34.87 / 34.77 / 34.23
     - -2.1
   * - ss_1v62_0C
     - 0.12
     - 31.13 / 31.11 / 31.02
     - 31.02 / 30.77 / 29.08
     - -6.4
   * - ff_1v98_70C
     - 0.45
     - 38.83 / 38.76 / 38.32
     - 38.44 / 38.27 / 37.43
     - -2.8

From ``make linearity`` on commit 36c81a9 (doc/linearity.csv). At 1000 e the
model lies 0.35% to 1.0% above the transistors, as in the model's agreement
row. The transistors compress more than the model. From 1000 to 20000 e their
peak per 1000 e falls by 1.8% at tt, 2.6% at ff_1v98_70C and 6.3% at
ss_1v62_0C, the corner of the lowest supply, while the model's falls by 0.5%,
1.3% and 0.3%. The model takes its large-signal curve from the preamplifier
driven alone, so the compression that arises after the preamplifier is not in
it. Above about 7000 e the model therefore overstates the peak, by up to 6.4%
at ss_1v62_0C.

.. image:: linearity.png

Hit efficiency
--------------

``make efficiency`` measures the model's S-curve at tt_1v80_27C with its
noise on and no dark current: 21 charges from 0 to 1000 e in steps of 50 e,
2000 pulses 20 us apart at each, with the seeds 1 to 21. A pulse counts as
detected when ``hit`` rises within 5 us of it, and every other rise is a noise
hit. The 50% point and the width come from a weighted probit fit to the points
between none and all detected. The rate of noise hits is taken at zero charge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - 50% point, model with noise
     - 217.9 e
   * - Width of the S-curve (rms)
     - 74.9 e
   * - Rising trip of the model without noise
     - 303.3 e
   * - Threshold of the transistors (threshold bench, nominal sample)
     - 337.9 e
   * - Efficiency at 400 e and at 700 e
     - 99.65% and 100% (2000 of 2000)
   * - Noise hits at zero charge
     - 69 in 40 ms, 1.7 kHz (95% upper bound 2.1 kHz)

From ``make efficiency`` on commit 36c81a9 (doc/efficiency.csv). The width
agrees with the channel's noise of 80 e rms. The 50% point lies 120 e below
the transistor threshold, for two reasons. The model's comparator trips at the
level that the comparator block shows under a slow ramp, 303 e, while the
transistor channel trips at 338 e on a 1 us pulse. We take the 35 e between
them as the overdrive that the comparator needs to flip within the pulse. (The
threshold bench's binary search resolves about 4 e, and ``vth`` is set for
350 e.) The rest, about one sigma, is the noise. A pulse is
detected if ``hit`` rises anywhere near its peak, where the noise has several
independent chances to lift it over the trip, so half the pulses are caught
well below the trip. The trip sits 3.8 sigma above the baseline, which gives
the 1.7 kHz of noise hits with no charge. The model therefore reads more
efficient near the threshold and noisier than a comparator with the
transistors' overdrive would be.

.. image:: efficiency.png
