Channel model
=============

``model/channel.sv`` is a real-number SystemVerilog model of the channel for
chip-level simulation, run in Verilator. It takes charge events (electrons)
and the dark current, and gives ``out_sh`` in volts and ``hit``. It is a
sampled model with a 10 ns step, because the channel has no clock. Its
numbers come from a parameter file that the command bench ``model`` writes at
each corner from the blocks driven alone and from the channel's own threshold
search, so the model follows the circuit without a hand-typed figure.

Equations
---------

======================  ==========================================================  ==============================================
Stage                   Model                                                        Parameter, from
======================  ==========================================================  ==============================================
preamplifier            charge state q, drained by the reset loop with tau_r         ``benches/core_alone.sp``: the core unloaded,
                                                                                     3 pF on ``in``, the time to 1/e after 2000 e
large-signal curve      the shaper's input falls by the curve at q (linear           ``benches/core_alone.sp``: the preamplifier's
                        between the points 0, 1000, 2000, 5000, 10000, 15000,        step at each charge; ``benches/shaper_step.sp``
                        20000 e)                                                     driven by each of those steps through R_out
output resistance       in series with R_i, inside tau_i                             ``benches/core_alone.sp``, AC current into
                                                                                     ``pre_out`` at 159 kHz
shaper                  A s tau_d / ((1 + s tau_d)(1 + s tau_i)) on its baseline     ``benches/shaper_step.sp``: the shaper alone,
                                                                                     loaded by the comparator and 2 pF, the 1000 e
                                                                                     step through R_out and through R_out + 100 kOhm
series noise            white Gaussian at the shaper input, scaled so that           ``benches/noise.sp``: ``.noise`` of the whole
                        ``out_sh`` has the ``.noise`` rms                             channel, 3 pF, no dark current
parallel noise          shot noise of the dark current and of ``inull``, 2qI each,  the dark current given to the model
                        independent, into q. 2qI for ``inull`` is the model's
                        assumption, not a block simulation: in ``.noise`` the
                        transistors' sink is noisier, so the model's noise with
                        dark current reads low
comparator              ``hit`` rises above the rising trip and falls below the      rising: ``benches/threshold.sp``, the channel's
                        falling trip; while ``hit`` is low the rising trip is        search on the nominal sample; falling:
                        raised by hold exp(-(t - t_fall) / tau_hold)                 ``benches/hysteresis.sp``, the comparator alone
                                                                                     on a 0.04 mV/us ramp; hold and tau_hold: typed
                                                                                     in from the comparator's own bench
======================  ==========================================================  ==============================================

Each pole is updated with its exact response to an input held over the step,
so a step input is exact at every step and the sampled peak differs from the
continuous one only by where the samples fall. ``tests/test_model.py`` builds
the model and finds its 1000 e peak within 0.2% of the continuous answer (the
two poles driven by a step that decays with tau_r), and checks that the series
noise comes out at the rms that the file asks for.

Fitting the shaper
------------------

A step response of two real poles is the same function of time whichever pole
is tau_i, so one step cannot tell them apart. The bench drives the shaper twice,
through R_out and through R_out + 100 kOhm, and fits both records with tau_d
shared: the pole that moves is tau_i. The fit also takes a small delay, about
50 ns, that stands for the amplifier's own lag. The shaper is not exactly two
poles. Its tail falls faster than the fit, which leaves 1.4 to 1.8% of the peak
as rms residual over 9 us, so A is then set to give the measured peak of the
first record exactly. The bench stops if the residual exceeds 3%, or if tau_i
does not grow with the source resistance.

The comparator on ``out_sh`` is part of the shaper's load, so the step bench
starts its latch at rest with ``hit`` low, from the node sets of
benches/latch.spice, and stops if ``hit`` is high at rest. Up to commit
96d470d the bench kept the node sets of the comparator before its repair. At
tt the latch comes to the same rest with the old node sets, the new ones or
none (a scratch operating point of the bench), and ``signoff sim
signoff/channel.toml model --corner tt_1v80_27C`` gives the same figures
before the change (commit b872554, whose benches are those of 96d470d) and
after it (commit b2ac696): tau_i 0.811 us, tau_d 0.866 us, A 11.00, and
errors of 0.50% at 1000 e and 0.27% at 20000 e. The shaper's step responses
of the two runs differ by at most 13 nV.

Large-signal curve
------------------

Both blocks compress at large charges. From 1000 to 20000 e the preamplifier's
unloaded step per 1000 e falls by 0.2 to 2.3%, and the shaper, whose Gf is
linear over only about 0.15 V, loses 1.2 to 6.1% more (table below). The
bench therefore drives the shaper alone with the preamplifier's own step at
each charge of the curve, through R_out, and reads each shaped peak. The model's shaper is linear, so the curve that it
stores is that peak referred back to the shaper's input through the
small-signal gain, v(q) = v(1000) peak(q) / peak(1000), where v(1000) is the
preamplifier's step at 1000 e. The model's peak at each point of the curve is
then the peak of the two blocks in series, with both compressions in it. The
bench prints the shaper's own share at 20000 e, its peak per volt of step
against that at 1000 e, as ``shaper_compression_20ke_pct``.

The shape of a large pulse stays that of the two linear poles. The
transistors' peaking time grows from 0.99 us at 1000 e to 1.07 us at 20000 e
(tt, the gain bench), and the model's does not.

Threshold
---------

The comparator needs some overdrive to flip on a shaped pulse of about 1 us,
which a slow ramp does not show. The bench therefore runs the channel's own
threshold search, ``benches/threshold.sp`` on the nominal sample with the
channel's bench values, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.
The model's rising trip is then set from that search. The bench writes the
parameter file with the ramp's trip, builds the model and runs it without
noise on one event of the charge that the search found. It sets the rising
trip to the baseline plus that event's peak and writes the file again. The
model raises ``hit`` when ``out_sh`` is above the trip, so it fires just above
the search's charge. A bisection of 20 steps on the noiseless model, from 0
to 1000 e, checks it and prints ``model_threshold_e`` beside the transistors'
``threshold_e`` and their difference ``threshold_error_pct``. The two agree by
construction, to the bisection's step of about 0.001 e, and the difference
reads 0. This shows that the trip was written and read back, not that the
model's comparator agrees with the transistors'. The model's threshold is
the transistors' nominal threshold at that corner, and the two rows of
agreement compare only the shaped peak. The rising trip
lies 0.8 to 1.3 mV above the ramp's (``overdrive_mv``, table below). The
falling trip stays the ramp's, so the model's hysteresis is the comparator's
own plus that overdrive. The hysteresis deck includes ``benches/values.spice``,
so the comparator runs at the channel's ``vth`` and ``ibias_cmp``.

The threshold search adds about 60 s of one core a corner and the 20000 e
transient about 25 s, so the bench takes 4.5 min at tt against 2.8 min
without them (wall times of ``signoff sim`` on this machine).

Held hysteresis
---------------

After ``hit`` falls, the comparator holds its rising trip higher for a few
microseconds and then lets it return to its static value, so that noise on
the tail of a pulse does not raise ``hit`` again. The model follows this with
a rising trip of

::

    trip_rise + hold exp(-(t - t_fall) / tau_hold)

while ``hit`` is low, where t_fall is the step at which ``hit`` last fell. The
falling trip is unchanged, because the extra applies only while ``hit`` is
low. Before the first fall the extra is zero. The size hold (``trip_hold_v``)
and the time constant tau_hold (``tau_hold_s``) are the comparator's
held-hysteresis figures. They are typed in ``model/characterise.py``
(``TRIP_HOLD_MV`` and ``TAU_HOLD_US``) and are written to the parameter file
like the other parameters: 10.8 mV and 1.1 us, read at tt on the comparator
alone (its rising trip on the slow ramp of the hysteresis bench with the hold
node set to the value that a transient gives at each delay after a fall, on
commit 7305513). The same figures serve every corner, which the model bench
does not measure yet; at ff_1v98_0C_rclow they read 10.1 mV and 0.85 us, so
the model holds the trip about 30% too long there. With both at 0 the model
gives exactly the figures it gave without the hold. The model stops on a negative or missing value of
either, or on hold above zero with tau_hold at zero.

A second pulse that arrives within a few tau_hold of a fall needs more charge
to fire, which acts as a dead time after each hit. As an example, with the
parameters of ``tests/test_model.py`` (hold of 10 mV, tau_hold of 1.5 us), a
second pulse 0.5 us after the fall of a 1000 e pulse needs 450 e to fire,
against 336 e without the hold (the first pulse's tail still lifts ``out_sh``)
and 417 e once the hold has ended, 15 us after the fall. The threshold search
runs one pulse on a fresh model, and the efficiency pulses are 100 us apart,
so neither sees the hold. The tests check the rise against the equation step
by step, the charge needed against the tail of the first pulse plus the scaled
second pulse, and that a fall takes place at the same level with and without
the hold.

Agreement with the transistors
------------------------------

The bench compares the model's shaped peak for 1000 e and for 20000 e with the
channel's own transients in the same run (the transient of ``benches/noise.sp``
and ``benches/gain.sp`` at 20000 e), on the extracted core. Because every gain
parameter comes from a block driven alone, loading between the blocks that the
model leaves out shows up as disagreement. The rows are ``model_agreement`` at
1000 e (locked) and ``model_agreement_20ke`` at 20000 e, each at most 5% at
every corner. The planted fault ``pre_out_load`` (10 pF typed for the 10 fF
wire load on ``pre_out``) moves the channel's gain at tt to 27.2 mV/ke and the
error to 28.9%, which the row ``model_agreement`` catches.

From the model bench at the five corners in ``signoff run signoff/channel.toml
--only spec -j 8`` on commit 48fe993, one run a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - R_out (kOhm)
     - tau_i / tau_d (us)
     - tau_r (us)
     - A
     - 1000 e, transistors / model (mV)
     - Error (%)
     - 20000 e, transistors / model (mV)
     - Error (%)
   * - tt_1v80_27C
     - 70.3
     - 0.811 / 0.866
     - 240.4
     - 11.00
     - 34.596 / 34.770
     - 0.50
     - 679.9 / 681.7
     - 0.27
   * - ss_1v62_0C
     - 58.4
     - 0.960 / 1.026
     - 261.6
     - 11.22
     - 30.786 / 30.889
     - 0.33
     - 578.9 / 579.7
     - 0.15
   * - ff_1v98_70C
     - 87.2
     - 0.679 / 0.721
     - 181.9
     - 10.58
     - 38.099 / 38.455
     - 0.93
     - 742.3 / 742.5
     - 0.03
   * - ff_1v98_0C_rclow
     - 74.2
     - 0.630 / 0.669
     - 198.6
     - 10.78
     - 39.080 / 39.398
     - 0.81
     - 764.5 / 768.6
     - 0.54
   * - ss_1v62_70C_rchigh
     - 68.6
     - 1.033 / 1.101
     - 239.3
     - 11.13
     - 30.395 / 30.513
     - 0.39
     - 596.9 / 590.8
     - 1.03

The same runs give each corner's threshold and the compression of each block
at 20000 e, its peak per 1000 e against that at 1000 e. The model's threshold
repeats the transistors' by construction (see "Threshold" above), so that
column is not an agreement:

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold, transistors / model (e)
     - Overdrive (mV)
     - Preamplifier compression at 20000 e (%)
     - Shaper compression at 20000 e (%)
   * - tt_1v80_27C
     - 353.5 / 353.5
     - 1.02
     - 0.51
     - 1.47
   * - ss_1v62_0C
     - 384.8 / 384.8
     - 0.85
     - 0.35
     - 5.86
   * - ff_1v98_70C
     - 341.8 / 341.8
     - 1.20
     - 1.33
     - 2.17
   * - ff_1v98_0C_rclow
     - 310.5 / 310.5
     - 1.28
     - 0.23
     - 2.23
   * - ss_1v62_70C_rchigh
     - 427.7 / 427.7
     - 0.80
     - 2.26
     - 0.97

The model reads 0.3 to 0.9% high at 1000 e at every corner. The unloaded step is
taken 0.5 us after the charge and corrected for the reset decay; the small
remainder is the 10 fF of wire on ``pre_out`` and the shaper's input seen from
the core, which the unloaded step leaves out. At 20000 e the model is within 1%
of the transistors, 0.03 to 0.54% high and 1.03% low at ss_1v62_70C_rchigh,
where the preamplifier compresses the most.

Hit efficiency
--------------

One definition of hit efficiency, ``efficiency`` in
``model/channel_model.py``, serves the row ``efficiency_700e`` and the record
in doc/records.rst. The model gets 2000 pulses of one charge, 100 us apart from
100 us, with its noise on and 200 pA of dark current nulled by an equal
``inull``. A pulse is detected when ``hit`` rises within 3 us after it. At
700 e and tt the noiseless pulse lies above the rising trip from 0.17 to
2.21 us after the charge (a trace of the model with the tt parameters of the
runs above), so a later rise is not the pulse's own. Every other
rise is a stray hit, and a pulse that arrives while ``hit`` is still high is
missed. The seed is one more than the charge in electrons, so the record's
point at 700 e is the row's own run.

Figures of the model at tt
--------------------------

At tt_1v80_27C the bench also runs 20 ms of noise with no events. It gives
188 e fwhm, which is the ``.noise`` figure that scaled it, and with 200 pA of
dark current nulled by an equal ``inull`` 237 e fwhm (the stretch row
``noise_dark``, at most 350). Hit efficiency at 700 e is 99.95%, 1999 of 2000
pulses (the stretch row ``efficiency_700e``, at least 99%), with 388 stray
hits in 0.2 s, 1.9 kHz. The rising trip is 12.3 mV above the baseline, about
3.5 rms of the model's noise with the dark current. (Same run as the table,
commit 48fe993.) The 237 e fwhm and the 99.95% are the model's, with the
sink's noise taken as 2qI of ``inull``. On the transistors the sink is
noisier, so the channel's noise with 200 pA is higher than 237 e fwhm and
its efficiency at 700 e lower than 99.95%.

The pulses are 100 us apart, 1.1 pA of mean signal current. The reset loop
holds ``pre_out`` within 50 mV of ``vref`` only up to about 6 pA of net input
current (doc/datasheet.rst), and the model's linear decay does not show that
limit.

Limits of the model
-------------------

The records made with the model (doc/records.rst) show where it departs from
the transistors, and these stay as they are:

- The large-signal curve is static. It gives the right peak for one pulse at a
  time, while the shape of a large pulse and the compression of a pulse on the
  tail of another are those of the linear poles.
- The comparator has no delay. Its rising trip is a fixed level that holds the
  overdrive on a shaped step, so a pulse of another shape (the BGO pulse of
  doc/records.rst) fires at the same level of ``out_sh``, and ``hit`` rises as
  soon as ``out_sh`` crosses it.
- The reset decay is linear, so the saturation of the reset pair at a few
  picoamperes of mean current is not modelled.
- The nulling sink's noise is 2qI of ``inull``, an assumption that no record
  tests. In ``.noise`` the transistors' sink is noisier, so the model's noise
  with dark current reads low and its hit efficiency high.

Running the model
-----------------

``model/channel_model.py`` builds the model (``build``), runs it on a list of
events (``run``, which returns each event's peak and the ``hit`` edges), counts
hits (``count_hits``), finds its threshold (``threshold``) and measures hit
efficiency (``efficiency``). ``model/characterise.py`` is the command of the
bench. Every script that reads a figure from a log does it through
``tools/printed.py``. Records that use the model are in
doc/records.rst.
