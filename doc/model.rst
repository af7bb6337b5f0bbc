Channel model
=============

``model/channel.sv`` is a real-number SystemVerilog model of the channel for
chip-level simulation, run in Verilator. It takes charge events (electrons)
and the dark current, and gives ``out_sh`` in volts and ``hit``. It is a
sampled model with a 10 ns step, because the channel has no clock. Its
numbers come from a parameter file that the command bench ``model`` writes at
each corner from the blocks driven alone, so the model follows the circuit
without a hand-typed figure.

Equations
---------

======================  ==========================================================  ==============================================
Stage                   Model                                                        Parameter, from
======================  ==========================================================  ==============================================
preamplifier            charge state q, drained by the reset loop with tau_r;        ``benches/core_alone.sp``: the core unloaded,
                        ``pre_out`` falls by the block's step curve at q             3 pF on ``in``, 1000 to 20000 e, and the time
                        (linear between the points 0, 1000, 2000, 5000, 10000,       to 1/e after 2000 e
                        15000, 20000 e)
output resistance       in series with R_i, inside tau_i                             same deck, AC current into ``pre_out`` at
                                                                                     159 kHz
shaper                  A s tau_d / ((1 + s tau_d)(1 + s tau_i)) on its baseline     ``benches/shaper_step.sp``: the shaper alone,
                                                                                     loaded by the comparator and 2 pF, a step
                                                                                     through R_out and through R_out + 100 kOhm
series noise            white Gaussian at the shaper input, scaled so that           ``benches/noise.sp``: ``.noise`` of the whole
                        ``out_sh`` has the ``.noise`` rms                             channel, 3 pF, no dark current
parallel noise          shot noise of the dark current and of ``inull``, 2qI         the dark current given to the model
                        each, independent, into q
comparator              ``hit`` rises above the rising trip and falls below the      ``benches/hysteresis.sp``: the comparator
                        falling trip                                                 alone on a 0.04 mV/us ramp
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

Agreement with the transistors
------------------------------

The bench compares the model's shaped peak for 1000 e with the channel's own
1000 e transient in the same run (the transient of ``benches/noise.sp``), on
the extracted core. Because every gain parameter comes from a block driven
alone, loading between the blocks that the model leaves out shows up as
disagreement. The planted fault ``pre_out_load`` (10 pF typed for the 10 fF
wire load on ``pre_out``) moves the channel's gain at tt to 27.2 mV/ke and the
error to 28.9%, which the row ``model_agreement`` catches.

From ``signoff sim signoff/channel.toml model --corner C``, one run a corner,
on commit 806c379 (at tt on its working tree before the commit, which lacked
only the printed rate of noise hits):

====================  =========  =============  =========  =========  ============  ============  =========
Corner                R_out      tau_i / tau_d  tau_r      A          transistors   model         error
                      (kOhm)     (us)           (us)                  (mV/ke)       (mV/ke)       (%)
====================  =========  =============  =========  =========  ============  ============  =========
tt_1v80_27C           70.3       0.800 / 0.850  239.6      11.12      34.867        35.062        0.56
ss_1v62_0C            58.4       0.948 / 1.010  260.8      11.32      31.017        31.127        0.35
ff_1v98_70C           87.2       0.670 / 0.707  180.0      10.71      38.435        38.828        1.02
ff_1v98_0C_rclow      74.2       0.621 / 0.655  199.2      10.92      39.417        39.765        0.88
ss_1v62_70C_rchigh    68.6       1.019 / 1.083  238.7      11.23      30.639        30.763        0.41
====================  =========  =============  =========  =========  ============  ============  =========

The model reads 0.4 to 1% high at every corner. The unloaded step is taken
0.5 us after the charge and corrected for the reset decay; the small remainder
is the 10 fF of wire on ``pre_out`` and the shaper's input seen from the core,
which the unloaded step leaves out.

Figures of the model at tt
--------------------------

At tt_1v80_27C the bench also runs:

- 20 ms of noise with no events: 188 e fwhm, which is the ``.noise`` figure
  that scaled it, and with 200 pA of dark current nulled by an equal ``inull``
  236 e fwhm (the stretch row ``noise_dark``, at most 350);
- 2000 pulses of 700 e, 100 us apart, with the same 200 pA: 99.5% give a hit
  that rises within 3 us (the stretch row ``efficiency_700e``, at least 99%).
  The misses are noise: the rising trip is 10.6 mV above the baseline, about
  3 rms of the noise with the dark current, so noise hits come at about 8 kHz
  and some pulses land while ``hit`` is still high.

The pulses are 100 us apart, 1.1 pA of mean signal current. The reset loop
holds ``pre_out`` within 50 mV of ``vref`` only up to about 6 pA of net input
current (doc/datasheet.rst), and the model's linear decay does not show that
limit.

Limits of the model
-------------------

The records made with the model (doc/records.rst) show where it departs from
the transistors, and these stay as they are:

- Compression after the preamplifier is missing. The model takes its
  large-signal curve from the core alone, while the shaper's Gf compresses as
  well, so at 20000 e the transistors' peak is 2.1% (tt), 6.4% (ss_1v62_0C) and
  2.8% (ff_1v98_70C) below the model's (``make linearity`` on commit 36c81a9).
- The comparator has no delay and no overdrive. Its trips are the slow-ramp
  levels, while the circuit needs some overdrive to flip on a 1 us pulse, so
  the model's hit threshold is lower than the transistors'. Without noise it
  fires at 303 e, and with noise its 50% point is 218 e, against 338 e for
  the nominal transistor sample at tt (``make efficiency`` on commit 36c81a9).
  The efficiency figure at 700 e is therefore slightly favourable.
- The reset decay is linear, so the saturation of the reset pair at a few
  picoamperes of mean current is not modelled.

Running the model
-----------------

``model/channel_model.py`` builds the model (``build``), runs it on a list of
events (``run``, which returns each event's peak and the ``hit`` edges), and
counts hits (``count_hits``). ``model/characterise.py`` is the command of the
bench. Records that use the model are in doc/records.rst.
