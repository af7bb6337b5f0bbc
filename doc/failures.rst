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

Reset loop
----------

Decay with a lag and an overshoot
   The first reset pair (W=20 L=1) and mirror (W=0.5 L=8) ran at 3.5 pA a
   side, where the mirror gate and the tail node took 300 to 500 us to follow
   the signal. After 2000 e the preamplifier output barely moved for 100 us and
   then overshot vref by 7.5%. Fixed with a smaller pair (W=4 L=1) and narrow
   mirror devices (W=0.42 L=6), which bring those nodes near 50 us, and a decay
   figure read off the waveform as the time back to 1/e.

Mirror diode below saturation, hot
   With W=0.42 L=1 the mirror diode's Vgs at a few picoamperes, 70 C, ff, sat
   only 7 mV above its Vdsat, and the leakage row rose to 20 mV. Fixed with L=6.

A current-divided transconductor that stopped restoring
   A variant with the pair at four times the output current, copied 1:4 onto
   ``in``, gave a clean 180 to 220 us decay at tt and ss, but at ff, 70 C the
   output settled 16 mV away from its rest after a pulse and never came back.
   Its cause is not yet understood, so the five-transistor pair was kept.

Shaper
------

Amplifier too slow for a CR-RC
   With gm of 30 uS the in-band loop gain of the shaper amplifier is about one,
   which adds a second-order term and gave 1.5 us peaking and a 4% undershoot.
   Fixed with the input device at gm/Id near 22 (87 uS at 3.9 uA), and R_i cut
   to 540 kOhm to bring the peaking time back.

Mirror at half its ratio
   A narrow 2 um reference against 10 um fingers shifted the threshold by
   38 mV. Fixed with equal unit fingers and a cascoded reference.

Kit bins that abort
   pfet W=2 L=2 nf=2 at tt and W=0.42 L=20 at ss stop at the model's parameter
   check. Fixed with 4 um fingers and L of 16 um at most on narrow devices.

Baseline offset and a railed sample
   The holder first left a -4 mV systematic offset, and the sign of Gf's own
   imbalance flipped at ss, 0 C, so one mismatch sample railed. Fixed with an
   NMOS trim sink, long loads, and about 21 nA of deliberate imbalance, so that
   the holder only ever sinks.

Gf noise
   Gf's mirror 1/f noise reached ``out_sh`` through 1/Gf at 3.2 mV rms. Fixed by
   degenerating the mirrors and filtering the load gate line (1.47 mV rms).

Compression at 20000 e
   The amplifier slewed at 3.4 uA into 2 pF. Raised to 3.9 uA.

Gain out of the window at ss
   In the channel the gain was 28.5 mV/ke at ss_1v62_0C and 38.2 at
   ff_1v98_70C, a spread set mostly by Cf. Fixed by lengthening Gf's
   degeneration resistor (L 640 to 740 um), which centres the gain on the window.

Degeneration alone widened the peaking spread
   Stronger Gf degeneration (divider 600:400, R_S 1690 um) narrowed the gain
   spread over the crossings from x1.325 to x1.289 but widened the peaking
   spread from x1.632 to x1.668. The pair's own gm share had offset the fall of
   its tail current at 1.62 V. Fixed with a middle degeneration (gm·R_S near 8)
   and by narrowing the passive spread instead.

Peaking below its window at the fastest crossing
   Centring the peaking time with a 4.70 um unit left ff_1v98_0C_rclow at
   0.7435 us. The kit's resistor and capacitor spread between that corner and
   ss_1v62_70C_rchigh is x1.70 on its own, wider than the window with margins.
   Fixed with one 9.79 um unit (a smaller edge term) and R_i cut to 228 kOhm, so
   that the preamplifier's output resistance, which follows neither passive
   corner, is about a quarter of tau_i.

Centring moved the peaking by three quarters of the unit's change
   Cutting the MIM unit's capacitance by 3.5% (9.614 um) lowered the peaking
   time by only 2.6%, to 1.2629 us at ff_1v98_70C_rchigh against 1.261 us, the
   point 3% inside the limit (gain bench, ``signoff sim
   signoff/records/channel.toml gain``, on a copy of 96d470d). The shaper
   amplifier's own pole on ``out_sh`` (the 2 pF sampling load and the
   comparator) does not scale with the unit. Fixed with a 9.525 um unit, 5.3%
   less capacitance, which gives 1.2493 us there and 0.7796 us at
   ff_1v98_0C_rclow with the 40 fF allowance on ``out_sh`` (commit 6d6fda6).

Doubled Gf tails drove a mirror into triode
   Doubling the Gf tails with the mirrors unchanged put XG6 in triode (-117 mV
   at ss_1v62_70C_rchigh), peaking reached 1.65 us and ss_1v62_0C lost its
   operating point. Fixed by doubling each mirror as a whole, twice the width
   and half the degeneration resistance.

A wider Gf pair broke one mismatch sample
   With the Gf pair at W=40, sample 30 at tt found no operating point and the
   transient fallback left pre_out and out_sh at the rails. The failed point is
   no DC solution of the circuit, so the cause is the solver's path. W=30 with
   the trim sink at W=16 converges in all 30 samples.

Noise probe read low
   The first probe of the noise bench was referenced to vref_sh, which cancelled
   that reference resistor's noise and read 0.9% low. It is now referenced to a
   quiet source at the resting level of out_sh.

Comparator
----------

No tail headroom
   With the pair wells on vdd the body effect left the tail no room at 1.62 V,
   ss, 0 C. Fixed by tying the wells to the tail and going to W/L of 160.

Hysteresis far below theory
   A cross-coupled ratio of 1.03 from the weak-inversion formula gave 0.7 mV,
   because the holding device's output conductance takes about 3% of the ratio.
   Tuned to 1.085 by DC sweep.

Slow latch and offset
   The latch regenerated slowly and a 30 um^2 pair gave 2 mV of offset sigma.
   Fixed with a 3 uA tail, smaller loads and a 40 um^2 pair.

Hysteresis lost at the fast corners and under mismatch
   Hysteresis fell to 2.2 mV in a mismatch sample at the fast crossings. The
   holding load's Vdsat (W/L of 1/8) sat near the flip point, so it carried a
   few percent less than its ratio, and 8 um^2 loads mismatched by a large
   share of the 8.5% ratio. Fixed with loads at W/L of 1 and 32 um^2, which give
   at least 4.06 mV in every sample at tt and at the fast corners.

Larger loads slowed the latch
   Larger loads alone (W=3 L=12) raised the threshold from 342 to 439 e and the
   dead time after 700 e to 4.35 us. The tail was raised four times (to about
   12 uA) to keep the latch as fast as before, for 16 uW.

Falling trip near the baseline
   With ``vth`` set for 350 e, the falling trip sat 4.4 mV above the resting
   ``out_sh`` at tt, about 2.7 sigma of the comparator's falling-trip offset
   (1.33 mV, mostly the 40 um^2 pair) and the holder's offset (1.03 mV)
   combined, so a few percent of channels would have kept ``hit`` high after a
   pulse. The first repair was a 112 um^2 pair (0.83 mV), the tail doubled to
   about 24 uA with loads at W/L of 2, which halves the overdrive that the latch
   needs (about 0.7 mV at 350 e), and the cross-coupled ratio lowered from
   1.085 to 1.072 (hysteresis 6.18 to 5.26 mV at tt), with ``vth`` raised from
   0.5065 to 0.5078 V for 350 e. That left the tail out of headroom (next
   note); the comparator now has a 140 um^2 pair at about 18 uA, and the
   falling-trip margin at each corner is in doc/corners.rst.

Comparator tail out of headroom
   The falling-trip repair ran a 112 um^2 pair (W=160, L=0.7) at 24 uA. The
   pair's Vsg at ss_1v62_0C (1.017 V) then left the tail source XMP1 104 mV of
   Vds against 63 mV of Vdsat, and the headroom row read 41.4 mV against its
   50 mV in the first full run of the channel with ``vdd_in``. These changes
   were tried, each at tt with the hysteresis bench over 30 samples: the pair at
   L=0.5 and the same area gave 86 mV of headroom but dropped the hysteresis to
   3.86 mV (2.32 mV in one sample); a low-threshold pair left no hysteresis at
   all (0.03 mV); a pair twice as wide at 24 uA gave 77 mV, but its gate-drain
   overlap carried enough of the latch's swing into ``out_sh`` that the gain
   bench found a peak at the flip, 0.42 us after the charge. Half the tail
   (12 uA) gave 62 mV but needed ``vth`` 0.8 mV lower for 350 e, and the
   falling trip would have cleared the rest by only about 3.7 sigma at tt (from
   its trips and the holder's 1.14 mV; not run as a row). A pair of W=240 at
   about 18 uA gave 77 mV and 5.34 mV of hysteresis, but in the next full run
   of the channel its overlap coupling lengthened the peaking time at
   ss_1v62_70C_rchigh to 1.302 us, over the peaking row's 1.3 us; the
   160 um pair at 15 uA gave 1.280 us and 66 mV, with the falling trip about
   3.9 sigma above the rest at tt. The pair is now W=200, L=0.7 (140 um^2) at
   about 18 uA: 68 mV of headroom at ss_1v62_0C, 1.291 us of peaking at
   ss_1v62_70C_rchigh, 5.36 mV of hysteresis at tt (3.42 mV in the worst of 30
   samples), 0.78 mV of falling-trip sigma, and ``vth`` 0.50755 V for 350 e.
   Each of these was run at one corner with ``signoff sim``.

Threshold search held in a transient solve
   In the same full run, sample 14 of the threshold search at tt fell back on
   ngspice's transient solve of the operating point and had not finished after
   the 30 minutes that a run may take, so the threshold row had no value. The
   latch's node sets in benches/latch.spice still held ``left`` and ``right``
   at 0.89 and 0.18 V, the rest of the comparator before its repair, against
   0.72 to 0.74 and 0.12 to 0.14 V now (the release bench, which sets no node
   on the latch, over 30 samples). They were set to 0.73 and 0.13 V, and the
   same sample hung again in the next run. The release bench, with no node
   set on the latch, had solved that sample; the threshold bench now leaves
   benches/latch.spice out too, and sample 14 then finishes in about 4
   minutes (``signoff sim signoff/channel.toml threshold --corner
   tt_1v80_27C``, all 30 samples measured). A latch that came up high would
   read as a threshold of zero, which fails the row.

Second rise on the tail of 700 e
   With the dark current's noise on ``vth`` (4.37 mV rms at tt, held 0.5 us)
   and the shaper's time constants cut 5.3%, sample 28 of the release bench at
   tt (``make crossings`` on commit 141e846) let ``hit`` fall at 8.60 us with
   ``out_sh`` 9.5 mV above its rest, as a noise step raised ``vth``, and rise
   again at 8.89 us with ``out_sh`` 6.4 mV above its rest, after the next step
   lowered ``vth`` by 13 mV. The release row needs one rise for 700 e and read
   16 us. The static hysteresis cannot grow, because ``vth`` is fixed for
   350 e and the falling trip must stay 4 sigma above the rest. The comparator
   now holds its rising trip higher after each fall: a node held at the pbias
   level while ``hit`` is high recharges through a long-L copy of the
   reference once it falls, and the PMOS on it feeds a decaying current into
   ``left`` through a switch that conducts only while ``hit`` is low. The first
   sizes (recharge L=6, injector W=20) gave 13.5 mV decaying with about
   0.5 us, too short for the tail; recharge L=16 and injector W=16 give
   10.8 mV at the fall decaying with about 1.1 us at tt (10.1 mV and 0.85 us
   at ff_1v98_0C_rclow), and the replayed sample 28, its mismatch and noise
   fed in as before, then releases at 2.59 us with no second rise (commit
   7305513). The new devices draw mismatch too, so the samples of every
   channel bench now differ from those of earlier runs with the same number.

Trips read off a DC sweep
   A DC sweep of ``inp`` with the hold node forced read a rising trip 2.55 mV
   below ``vth``. Near its trips the latch has two solutions, and the sweep
   jumps to the one with ``hit`` high as soon as it exists. The held trips are
   read on the hysteresis bench's slow ramp instead.

hit high without bias
   With ``ibias_cmp`` at zero, XMP2 and the latch carry only leakage, and XM7
   pulled stage2 down, so ``hit`` rose at the operating point and after about
   0.6 s of a transient. A 16-channel chip with one open bias line would then
   flood the readout. Fixed with four long PMOS in series from vdd to stage2,
   gates on vss, which source 0.1 to 0.3 uA. The static trips moved by less
   than 0.01 mV and ``hit`` rose 20 ns later after a pulse, and the
   ``unbiased`` row holds ``hit`` low.

Nulling sink
------------

Cascode headroom
   At ss_1v62_0C with 1 nA nulled, ``in`` sits at 0.57 V and the sink's output
   cascode kept only 50.6 mV above its Vdsat, because its lower device held the
   reference diode's 0.48 V. A cascode diode eight times wider lowered that node
   by 75 mV, but the lower devices then ran at unequal Vds and the mirror error
   at 1 nA moved pre_out 71 mV at ff_1v98_70C. The sink is now a wide-swing
   mirror: the lower diode takes its gate from the top of the reference stack,
   and both cascodes sit on a bias of their own, a copy of ``inull`` turned up
   by a PMOS mirror into a narrow diode at four times the current. The lower
   devices run at the same 0.12 to 0.15 V, and the output cascode keeps about
   410 mV at ss_1v62_0C_rclow.

Kit bin for the cascode bias diode
   The first bias diode, W=0.42 L=80, has no model bin at that size, and
   ngspice stopped with "could not find a valid modelname". It is drawn as
   eight W=1 L=20 devices in series on one gate.

Channel benches
---------------

Block results differ in sign-off
   The blocks were first simulated without ngspice's HSPICE compatibility mode,
   which signoff sets for SKY130. Multi-finger devices differ between the modes
   (a 13% current difference at nf=2), so the gain at tt read 19.8 mV/ke against
   33 in the block testbench. Every figure is now taken in the sign-off mode.

False operating points
   The channel's operating point ended in ngspice's transient fallback with the
   preamplifier at a rail, and the transient's own operating point failed where
   the DC one did not. Fixed with node sets, a tight vntol with cshunt, a retry
   ladder of solver settings, and transients whose operating point starts with
   ``in`` and ``pre_out`` held at the DC solution.

Drift at the start of a transient
   A loose operating point left the 120 us load-gate filter and the reset loop
   off their DC values, and ``out_sh`` dipped 6 to 24 mV in the first
   microseconds. Fixed by the tighter operating point and by starting every
   pulse 6 us into the transient.

Threshold noise source doubled
   The trrandom source on ``vth`` adds its mean to its DC value, so the first
   recovery deck put the threshold at 1.02 V and saw no hit. Fixed with a zero
   mean.

Ramp read as hysteresis
   At 0.8 mV/us the comparator's slow regeneration added about 2 mV a side, so
   a comparator with no hysteresis could still pass a 2 mV floor. Fixed with a
   0.04 mV/us ramp and a 3 mV floor; the planted fault with equal loads reads
   0.08 mV.

Singular matrix with the series Cf
   With Cf built as five 100 fF units in series, the four inner nodes of the
   string have no DC path, and every operating point ended in a singular matrix
   and the transient fallback. On silicon those nodes simply keep their charge.
   Fixed with ``rshunt=1e15`` in the fixture, which leaves under a femtoampere
   at any node of the channel.

Supply as a PWL source
   The supply bench needs a PWL source on ``vdd`` to step it. Written as
   ``pwl(...)`` alone, the source moved the solver's path and the operating point
   at ff_1v98_70C was lost in the gain and leakage benches. Fixed by giving the
   source its ``dc`` value beside the waveform.

Negative steps read as subtractions
   ``compose steps values 1m -1m`` reads the minus sign as a subtraction and
   makes one value of two, so half the supply cases did not run. The sign is now
   a vector of its own.

Operating point lost when fast and cold
   At ff, 1.98 V, 0 C with res and cap low every DC attempt at gmin 1e-15
   failed, and ngspice's pseudo-transient of 10 us left in at 0.37 V with
   pre_out at vdd, so five benches stopped. A sweep of in with the net current
   into it, which crosses zero once (+6 pA below 0.974 V, -7 pA above), and a 2 s
   power-up both show one operating point, so the start was unfinished and no
   second stable state exists. Fixed with a fallback of 2 s (``optran`` in
   benches/solve.ctl), long enough for the reset loop to slew in.

Start-up read off a ringing integration
   The start-up bench with trapezoidal 1 ms steps rang from step to step on
   out_sh at ff, 70 C and gave a false 907 ms for the holder. Gear integration
   gives 120 ms, which agrees with 100 us trapezoidal steps.

Transient start off its operating point
   Once pre_out was checked just before the first pulse, two of 30 threshold
   samples at tt stopped: pre_out had moved 18.7 mV by 5.95 us. ``in`` is set by
   picoamperes, and within the default reltol the DC solution left it some
   16 uV from where the transient settles, while the transient's own operating
   point put the filtered bias gates 20 to 50 uV off; the loop turns either into
   millivolts at pre_out. A tight reltol on every deck fixed the start but drove
   every operating point into the 2 s fallback, so the ac and noise benches,
   which solve many times, ran five to ten times longer. Fixed in
   benches/hold.ctl, through which every transient deck solves at reltol=1e-5
   (trtol raised as much, so the time steps stay where they were) and holds in,
   pre_out and the two bias gates; the worst start of 30 samples fell from
   3.6 mV to 0.24 mV in a start-only deck.

Start off by the digits of a passed value
   In the release bench at ff_1v98_70C, 3 of 30 mismatch samples stopped at
   the start check, with ``pre_out`` 1.01 to 1.15 mV off its operating point
   by 5.95 us (samples 16, 22 and 29, and 13 more between 0.5 and 1 mV), while at tt
   none passed 0.25 mV. ``pre_out`` did not drift: it stepped within the first
   0.1 us and then stayed. benches/hold.ctl passed ``in`` to the transient's
   start as ``$&in_op``, which keeps six significant digits, and in those
   samples ``in`` rests above 1 V (1.109443 V in sample 22), so the start
   held it up to 5 uV off, which Cdet over Cf turns into a millivolt at
   ``pre_out``. ``in`` is now passed as its six digits and their remainder;
   sample 22 then starts 15 uV from its operating point instead of 1.15 mV.
   The 1 mV limit of benches/started.ctl is kept.

Supply record on the wrong pin
   The first supply bench with two supplies chose the stepped source with
   ``if $stepped eq vsupply``, which ngspice does not read as a string
   comparison, so every step went onto ``vdd_in``. It now uses strcmp, as the
   stability bench does.

Calibration pulse read as a supply response
   With ``in`` off vdd, a 1 mV step moves ``pre_out`` by a fraction of a
   millivolt, and the supply bench's 1000 e calibration pulse at 6 us was still
   decaying (about 7.5 mV at 20 us) when the step came, so it read as 1000 e of
   supply charge. The calibration pulse now comes at the end of the run, after
   the steps' window.

Noise steps on other time points
   On the channel with ``vdd_in``, 6 of 30 samples of the release bench at tt
   stopped at 6 us with "Timestep too small" (trouble at the test source's
   branch), and in the full channel run the recovery bench stopped so at 4 of
   5 corners. The threshold noise of both benches steps every 0.5 us from time
   zero, so its steps fall on the pulse's edge at 6 us and on the end of the
   run, two time points a rounding apart; moving the pulses of both benches to
   6.25 us only moved the recovery bench's failure to its last point at
   46 us. The noise now starts its steps 0.1 us late, off every other time
   point of both decks.

Release bench without the second supply
   The release bench came from a branch before ``vdd_in`` and kept its own
   channel instance with one supply pin, so every sample stopped with "Too few
   parameters for subcircuit". It now names ``vdd_in``, as the fixture does.

Supply order read as a non-increasing time
   The start-up bench's lag between the two supplies was first written as
   ``lag < 0 ? -lag : 0``. With vdd 1 ms late, ngspice warned of
   non-increasing PWL time points in every source that ramps with vdd and
   stopped with "breakpoint in the past". Written as ``max(0 - lag, 0)`` the
   same lag runs; which part of the first form ngspice misread was not looked
   into.

Railed samples with the dark current nulled one to one
   With 200 pA of dark current and ``inull`` set to the same 200 pA, two of
   the first two release samples at tt failed their operating point, one with
   ``pre_out`` 78 mV off ``vref`` and one at a rail. The sink's own mismatch at
   200 pA is several picoamperes, more than the reset loop carries. Reading
   the sink's ratio at the untrimmed operating point did not help either,
   because a railed sample pulls ``in`` down until the sink leaves
   saturation (sample 5 read 2.46 nA). The release bench now reads the sink's
   output at a first operating point with ``in`` held at its working level
   and trims ``inull`` per sample, as each channel is trimmed on the chip.

Shot-noise resistor on a 0.26 s pole
   The dark current's shot noise was first a 258 MOhm resistor coupled to
   ``in`` through 1 nF. It gave 2qI, but in the transient fallback of the
   operating point its 0.26 s time constant sent solves to a rail (release
   sample 14 at tt after four fallbacks, and the ``.noise`` solve of sample 27
   read 1.13 mV). The resistor now sits alone across a zero-volt source whose
   current a current-controlled source copies into ``in``, so it carries no DC
   and loads no node. Alone it gives 6.41e-29 A^2/Hz at 0, 27 and 70 C, which
   is 2qI for 200 pA.

Stray hit read as chatter on the 700 e pulse
   When the 700 e pulse's window first opened at its edge, release sample 4
   at tt gave two rises and failed with 16 us: a stray rise at 6.09 us, with
   ``out_sh`` only 1.4 mV above its rest and the threshold noise 4.1 mV low,
   fell inside it. A pulse's window now opens when ``out_sh`` rises 2 mV above
   its rest, as it closes.

Peaking time read at the comparator's kick
   When ``hit`` rises at the 1000 e pulse, the comparator kicks ``out_sh`` up
   by a fraction of a millivolt. At ff_1v98_70C_rchigh the slope of ``out_sh``
   then fell below zero for about 10 ns at 6.59 us, and the gain bench, which
   took the first falling zero of the slope as the peak, read a peaking time
   of 0.578 us (``make crossings`` on commits bfb0de4 and b36c399, both after
   the held rising trip of commit 7305513). The same deck, replayed with the
   maximum's time printed, puts the maximum at 1.249 us. The gain and BGO
   benches now source benches/peak.ctl, which takes the time of the maximum
   and stops the deck if the maximum lies at either end of its window or the
   window runs past the transient.

Drawn core
----------

Latch-up spacing in Magic
   Rows longer than 20 um (MOS capacitors, load, irst divider) had taps only at
   their ends, so some diffusion lay more than 15 um from a tap. A tap row now
   runs under every long row, its implant abutting the device implant.

MIM top plates counted twice
   A full met4 top plate gave 4.4 to 5.3 fF in parallel with each 100 fF unit,
   because Magic counts met4 over the plate as met4 to met3 capacitance. The top
   plates are now reached by a 0.9 by 1.2 um pad, which leaves 0.6 fF.

Bottom plates of the Cf string raise the gain
   Each inner node of the series Cf carries a bottom plate with about 2 fF to
   the substrate, which the schematic does not have. That lowers the effective
   Cf and raised the extracted gain by 5 to 6%, so ff_1v98_70C read 41.14 mV/ke.
   XCF5 is now turned over, so pre_out takes a bottom plate and only three inner
   nodes carry one (40.53 mV/ke), and the shaper gain is re-centred on the
   extracted core.

in routed over the Cf string
   The in trunk first ran above XCF2 to XCF5, the inner nodes and pre_out. The
   string now starts where the trunk ends.

Long aux_mirror wire
   Routed through the spine, aux_mirror, a high-impedance node inside the
   cascode loop, was about 550 um long, and the cascode's phase margin fell from
   61 to 53 degrees (tt, no detector). The auxiliary mirror now sits beside XMA.

in coupled to pre_amp
   The first side straps of the input gate bars ran past the cascode drains and
   gave 0.126 fF between in and pre_amp, about 0.6% of gain. Straps in met3 over
   the input device replaced them (0.003 fF).

Core bench loaded by the first shaper
   benches/core_step.sp loaded pre_out with the first cut's R_i and Cs2 (540 um,
   one 24.88 um plate), its bias values were typed in apart from the channel's
   (irst had to be raised in both places), and it carried its own copy of the
   operating-point retry. It now takes the bench values and benches/solve.ctl,
   which skips its out_sh check where a deck sets no_shaper, and its load is the
   present shaper's R_i and Cs2. The heavier load lowered the step from 8.23 to
   8.16 mV/ke at tt and from 7.16 to 7.09 at ss_1v62_0C (window 6.9 to 9.9).

Model
-----

Large-signal curve from the preamplifier alone
   The model took its curve from the core driven alone, so the shaper's own
   compression was missing. At 20000 e the transistors' peak lay 2.1% (tt),
   6.4% (ss_1v62_0C) and 2.8% (ff_1v98_70C) below the model's (``make
   linearity`` on commit 36c81a9). The curve is now the shaped peak of the
   shaper driven by the preamplifier's own step at each charge, and the model
   is within 1% at 20000 e at the five corners (row ``model_agreement_20ke``,
   commit ec5c73b).

Trip from a slow ramp
   The model's rising trip was the comparator's on a 0.04 mV/us ramp, which
   lacks the 1.0 to 1.5 mV of overdrive that a 1 us pulse needs. The model fired
   at 303 e against 338 e for the transistors at tt, and its efficiency record
   put the 50% point at 218 e (``make efficiency`` on commit 36c81a9). The
   model bench now runs the channel's threshold search and sets the rising
   trip where the model fires at the same charge.

Stray-hit bound overflowed
   The efficiency record summed the Poisson terms of its 95% bound as m^k/k!,
   which overflows beyond a few hundred hits, and the record stopped once the
   dark current gave 920 stray hits at zero charge. The terms are now summed in
   logs.

Core bench on the schematic
   With the reset loop's inner node sets gone, benches/core_step.sp on the
   core's schematic saw ``pre_out`` drift 12.9 mV before the charge at tt. At the
   default reltol the operating point left the reset pair's tail, a picoampere
   node, 2 mV off its equilibrium. The bench now solves at the channel decks'
   reltol of 1e-5 and holds both filtered bias gates at the start of its
   transient, and reads 7.81 mV/ke on the schematic and 8.16 on the extracted
   core at tt.
