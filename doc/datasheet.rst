saamp-channel datasheet
=======================

saamp-channel is one readout channel of a wearable PET detector chip, built at
transistor level on the SKY130 open PDK at 1.8 V. It reads a 3 pF PIN
photodiode behind a BGO crystal and raises ``hit`` when the charge of a
scintillation pulse passes a threshold of 350 e. A 511 keV photon gives
about 700 e in such a photodiode, so ``hit`` flags the crystal of interaction.

The channel is a charge-sensitive preamplifier with an active reset loop, a
sink that nulls the photodiode's dark current, a CR-RC shaper with a slow
baseline holder, and a continuous-time comparator with hysteresis:

.. code-block:: text

    test ─┤├─ Ctest 20f       ┌── Cf 20f (5 x 100f) ──┐                 ┌────── Cf2 198f ──────┐
                    in ───────┤       preamp          ├── pre_out ── R_i ─┤├ Cs2 ─┤  shaper amplifier    ├── out_sh ─┬─ 2 pF sampling load
    detector 3 pF, ileak ─┘ │ │ └───────────────────────┘   │      242k    2.47p ├── Gf (tau_d) ───────┤           └─ comparator (+) ── hit
                            │ └◄─ reset loop: pair pre_out vs vref        │       └── baseline holder (vref_sh)
                            └──► nulling sink: mirror of inull            │                  vth ── comparator (−)

Signal and dark current flow into ``in``. The preamplifier's output steps down
by Q/Cf, 8 mV for 1000 e, and the reset loop, a pair in weak inversion whose
tail is ``irst`` divided by 144, brings it back to ``vref`` in about 240 us.
The nulling sink is a wide-swing cascoded 1:1 mirror of ``inull`` that takes
the dark current away from ``in``, so the reset loop only has to carry the
signal. The
shaper integrates through R_i and Cs2 ahead of its virtual ground and
differentiates with Cf2 and the transconductor Gf. Its two real poles give a
peaking time near 1 us and 35 mV at the peak for 1000 e. Cs2 and Cf2 are 12.5
units and one unit of one MIM cell, and Cf is five units of another in series,
so the gain and the ratio of the time constants hold at every corner. The
baseline holder sets the DC level of ``out_sh`` to ``vref_sh`` with a time
constant of about 5 ms. ``hit`` rises when ``out_sh`` passes the comparator's
rising trip point, which ``vth`` sets, and falls when ``out_sh`` drops below the
falling trip point, about 5.3 mV lower.

The core (preamplifier, reset loop, Cf and the test capacitor) is drawn by
layout/core.py with ``vdd_in`` as a pin of its own. It covers 55300 um² and
passes DRC in Magic and KLayout and LVS in netgen (``signoff run
signoff/core.toml``, SIGNOFF PASS on commit 3a8a009 and in ``.ci/run`` on
commit 0b1dba8). Every figure of the
channel is simulated on
the core's extracted netlist, with the nulling sink, shaper and comparator on
their schematics with estimated wire loads.

.. figure:: core.png
   :width: 60%

   The drawn core, from build/gds/core.gds (``make layout``, then
   ``$PYTHON_EXE doc/plot_core.py``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Role
   * - vdd, vss
     - supply
     - 1.8 V nominal, every block but the input device and its reference
   * - vdd_in
     - supply
     - the input device, its level-shift reference and the detector's bias,
       at vdd's voltage from the same regulator, decoupled on the chip and
       quiet to well under 0.1 mV rms in the shaper's band (supply note below)
   * - in
     - analog in
     - photodiode anode, rests at about 0.83 V
   * - test
     - analog in
     - on-chip 20 fF test capacitor to ``in``
   * - vref
     - analog in
     - baseline of the preamplifier output
   * - vref_sh
     - analog in
     - baseline of the shaped output
   * - vth
     - analog in
     - threshold, the comparator's other input
   * - ibias_pre
     - current in
     - preamplifier bias, copied 18 times into the input branch
   * - irst
     - current in
     - sets the reset decay, divided by 144 into the reset pair's tail
   * - inull
     - current in
     - nulling current, set equal to the photodiode's dark current
   * - ibias_sh
     - current in
     - shaper amplifier, Gf and holder bias
   * - ibias_cmp
     - current in
     - comparator bias
   * - out_sh
     - analog out
     - shaped pulse, from ``vref_sh`` up to about 0.7 V above it
   * - hit
     - digital out
     - high while the pulse lies above the threshold

Every current pin sinks a current drawn from vdd.

Operating conditions
--------------------

The channel is specified from 1.62 to 1.98 V and from 0 to 70 C. It is signed
off at the three corners of the specification (tt_1v80_27C, ss_1v62_0C with the
resistors and capacitors high, ff_1v98_70C with them low) and at two crossings
of the project's own, ff_1v98_0C_rclow and ss_1v62_70C_rchigh, at the two ends
of the gain and the peaking time (doc/corners.rst). Three more crossings are
run outside CI by ``make crossings``. The lowest gain and the longest peaking
time lie at one of them, ff_1v98_70C_rchigh, beyond ss_1v62_70C_rchigh by
0.06 mV/ke and 3 ns (``make crossings`` on commit 23a297d).

The references and bias currents are the same at every corner, as from a
bandgap and a bias DAC. The testbenches apply them as follows.

.. list-table::
   :header-rows: 1

   * - Pin or load
     - Bench value
   * - vref
     - 0.9 V through 10 kOhm
   * - vref_sh
     - 0.5 V through 10 kOhm
   * - vth
     - 0.50755 V through 10 kOhm, a rising threshold of 350 e at tt
   * - ibias_pre
     - 10 uA
   * - irst
     - 1 nA
   * - inull
     - equal to the dark current, 0 to 1 nA
   * - ibias_sh
     - 2 uA
   * - ibias_cmp
     - 2 uA
   * - detector
     - 3 pF and the dark current ``ileak`` into ``in``
   * - out_sh load
     - 2 pF MIM sampling capacitor and the comparator
   * - hit load
     - 10 fF
   * - test pulses
     - steps with 20 ns edges behind 50 ohm, on ``test`` or on a 20 fF bench
       capacitor to ``in``

Figures
-------

The table gives every row of the sign-off with its least, typical and greatest
value over the corners at which the row is run. The typical value is the one at
tt_1v80_27C, given as a span where the row has several at-values or mismatch
samples there. A row with a statistic (``sigma of 30 samples``) gives that
statistic, as the sign-off judges it, and a row run in every mismatch sample
gives the least and greatest sample. The source says where a figure comes from:
"extracted core" is the channel with the core extracted from its layout
(capacitance only) and the other blocks on their schematics, and "model" is the
real-number SystemVerilog model of the channel. signoff's own table calls the
extracted-core rows "met on the schematic", because some blocks are schematics.
A row listed in signoff/pending shows "open" where it has no value. The noise
rows are estimates from ``.noise``, because ngspice's devices are silent in a
transient.

The table is made by ``make datasheet`` (tools/datasheet.py) from the
spec/values.csv of ``signoff run signoff/channel.toml``, the limits of
signoff/channel.limits.toml and signoff/channel.toml, and signoff/pending. Its
first line names the run and the commit. The copy committed here comes from
``.ci/run`` in a clean clone of commit 0b1dba8, whose ``signoff run`` of both
configurations gave SIGNOFF PASS.

.. include:: datasheet_table.rst

The same run gives 34.60 mV/ke, 1.022 us, 188.4 e fwhm, 0.401 mW and a threshold
dispersion of 40.0 e sigma at tt. The threshold averages 347.5 e over the 30
samples of that run, and the nominal sample fires at 353.5 e, one step of the
search above 350 e.

Pulses
~~~~~~

.. figure:: pulses.png

   ``out_sh`` and ``hit`` for 700 e and then 2000 e at tt_1v80_27C, ss_1v62_0C
   and ff_1v98_70C, on the extracted core (``make plot``, which runs
   ``signoff sim signoff/records/channel.toml pulses`` at each corner, on
   commit 48fe993).

The pulses bench injects the charge through a 20 fF bench capacitor, so it is
exact at every corner. From the same runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak, 700 e (mV)
     - Peak, 2000 e (mV)
     - ``hit`` width, 700 e (us)
     - ``hit`` width, 2000 e (us)
   * - tt_1v80_27C
     - 24.0
     - 69.3
     - 3.24
     - 4.31
   * - ss_1v62_0C
     - 21.4
     - 61.7
     - 3.65
     - 4.98
   * - ff_1v98_70C
     - 26.5
     - 76.4
     - 2.73
     - 3.61

Records
~~~~~~~

The records of the model and of the channel beyond the sign-off are described in
doc/records.rst, with the runs that made them.

.. figure:: linearity.png

   Shaped peak against charge from 0 to 20000 e at the three locked corners,
   the model with transistor points beside it. The model's large-signal curve
   holds the compression of the preamplifier and of the shaper, and it lies
   within 1% of the transistors at 20000 e at every corner (doc/model.rst).

.. figure:: efficiency.png

   Hit efficiency of the model against charge at tt_1v80_27C, with its noise
   and 200 pA of nulled dark current. The model counts the sink's noise as
   2qI of ``inull``, which the transistors' sink exceeds. The model's rising
   trip fires at the charge of the transistors' own threshold search.

.. figure:: noise_cdet.png

   Noise against detector capacitance, with a straight-line fit in the form of
   the reference design's Table 1.

Application notes
-----------------

Trimming the nulling current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset loop is proportional. Near its rest, a net current of 1 pA into
``in`` moves ``pre_out`` by about 8 mV, so a residual of a few picoamperes
between the dark current and the nulling current already uses the 50 mV that
the leakage row allows. The nulling mirror's own mismatch at 1 nA is tens of
picoamperes, so ``inull`` must be trimmed per channel and trimmed again when the
photodiode's temperature moves its dark current. With ``inull`` equal to
``ileak`` and 30 mismatch samples at tt (``make records`` on commit 695cf75):

.. list-table::
   :header-rows: 1

   * - Dark current
     - Within 50 mV of vref
     - Between
     - Railed (beyond 500 mV)
   * - 200 pA
     - 19
     - 3
     - 8
   * - 1 nA
     - 3
     - 3
     - 24

A trim residual of 3.5 pA on either side at ff_1v98_70C, the corner with the
least room, keeps ``pre_out`` within 31.7 mV of ``vref`` at 0, 200 pA and 1 nA
(same run). The trim therefore needs a step of about 1 pA over the 1 nA range.
Note that ``pre_out`` is no port of the channel, and a pulse response does not
change while ``pre_out`` is within its range, so a trim search on a chip of many
channels needs a monitor of ``pre_out`` or a servo in its place. The benches run
with ``inull`` equal to ``ileak``.

Signal current and rate
~~~~~~~~~~~~~~~~~~~~~~~

The dark current is nulled, but the signal charge itself must leave ``in``
through the reset loop, so the loop carries the mean signal current, the hit
rate times the charge of each hit. The loop is a five-transistor
transconductor, so it sinks or sources at most its tail, and its output
current is the tail times the tanh of ``pre_out - vref`` over 2nU_T.

Its static curve was measured directly. With 200 pA of dark current and
``inull`` set 1 to 8 pA short of it, the net current into ``in`` is what a mean
signal current looks like to the loop (``signoff sim signoff/records/channel.toml
leakage --corner tt_1v80_27C --at ileak=200p --at trim=0,-1p,-2p,-3p,-4p,-5p,-6p,-8p,2p,4p``,
on commit 8b46f92):

.. list-table::
   :header-rows: 1

   * - Net current into ``in`` (pA)
     - -4
     - -2
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 8
   * - ``pre_out`` from ``vref`` (mV)
     - 38.8 above
     - 19.8 above
     - 3.6 above
     - 4.3 below
     - 12.3 below
     - 20.7 below
     - 29.8 below
     - 40.1 below
     - 52.7 below
     - 99.5 below

The slope is 7.9 mV/pA at rest and steepens as the current nears the pair's
tail (irst/144, about 7 pA), to 23 mV/pA between 6 and 8 pA. With no trim
residual, ``pre_out`` stays within 50 mV of ``vref`` up to about 5.8 pA of mean
signal current. The leakage records at ff_1v98_70C with 3.5 pA either way
(above) read 30.9 and 16.9 mV at 200 pA, and 31.7 and 16.1 mV at 1 nA. These lie
on opposite sides of ``vref``, 47.8 mV apart for 7 pA, so the slope there is
about 6.8 mV/pA. The decay
record gives a slower loop than this. Cf over the 243.8 us decay at tt is 82 pS,
which would be 12 mV/pA. The decay is read as the time back to 1/e, which also
carries the loop's second pole (52 degrees of phase margin at tt), so the
static curve is taken for the mean current.

At 700 e a hit (1.12e-16 C), 5.8 pA is about 50000 hits a second. A trim residual
on the side of the signal takes its share of the 5.8 pA one for one. Two other
effects limit the rate earlier. The shaped pulse has zero area, because Cs2
passes no DC, so its positive lobe is paid back by an undershoot that lasts as
long as the reset decay. Each pulse's lobe holds its peak times about 2.7 us (a
CR-RC with tau_i = 1.2 tau_d and a 0.99 us peak has an area of tau_d over 0.335
of its peak), so the baseline of ``out_sh`` between pulses sinks by about
0.59 mV, or 17 e, for each picoampere of mean signal current, and the threshold
in charge rises by as much. The dead time after each hit is 3.6 us at 700 e. At
10000 hits a second of 700 e (1.1 pA), ``pre_out`` moves about 9 mV, the
threshold rises about 19 e and the channel is dead 3.6% of the time. At the
loop's 5.8 pA those figures are 50 mV, about 100 e and 18%.

Start-up
~~~~~~~~

From power-up, the reset loop slews ``in`` to its working point with its whole
tail, and the holder brings ``out_sh`` to its baseline at its own tail. The
holder's capacitor is tied to vss, so ``out_sh`` starts below its baseline and
``hit`` stays low throughout (43 mV at most on ``hit`` at any corner). The
start-up bench ramps the supply, references and bias pins from zero in 10 us
with every node at zero (``make crossings`` on commit d04c804, the same figures
in the run of the table):

.. list-table::
   :header-rows: 1

   * - Corner
     - reset (ms)
     - holder (ms)
     - settled (ms)
   * - tt_1v80_27C
     - 275
     - 169
     - 275
   * - ss_1v62_0C
     - 175
     - 146
     - 175
   * - ff_1v98_70C
     - 338
     - 136
     - 338
   * - ff_1v98_0C_rclow
     - 352
     - 138
     - 352
   * - ss_1v62_70C_rchigh
     - 180
     - 345
     - 345

The limit is 1000 ms. A trim residual of 3 pA on the sink side slows the reset
part to 459 ms at ff_1v98_70C (``make records`` on commit a6fa86d). The channel
must not be used for counting until this time has passed after power-up or
after a change of ``inull``.

Dead time
~~~~~~~~~

``hit`` stays high while the pulse lies above the falling trip point, and
releases a little late because the latch regenerates slowly near its trip
(doc/corners.rst). A second pulse during that time is lost. From the dead-time
bench at tt (``signoff sim signoff/records/channel.toml deadtime --corner
tt_1v80_27C``, on commit 6ca9670):

.. list-table::
   :header-rows: 1

   * - Charge (e)
     - 200
     - 350
     - 700
     - 2000
     - 7000
     - 20000
   * - ``hit`` width (us)
     - no hit
     - no hit (threshold 353.5 e at tt)
     - 3.24
     - 4.32
     - 5.17
     - 5.79
   * - ``hit`` rises after the pulse (ns)
     -
     -
     - 563
     - 299
     - 181
     - 133

At ss_1v62_0C the width is 3.65 us at 700 e and 4.98 us at 2000 e, and at
ff_1v98_70C 2.73 and 3.61 us (the pulses table above).

Supply noise and supply steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input device and the whole of its reference (the level-shift diode, its
resistors, filter capacitor and replica) are on ``vdd_in``, which carries 183
uA of the channel's 222.6 uA at tt, and the detector's bias is returned to it.
``in`` then follows ``vdd_in`` together with the photodiode's far plate, and a
step on ``vdd_in`` draws charge only through the rest of the load on ``in`` (Cf,
the test capacitor, the reset and sink drains and the wiring): about 820 e per
mV at tt, 890 at ss_1v62_0C and 770 at ff_1v98_70C. The noise of 80 e rms
therefore corresponds to about 0.1 mV on ``vdd_in`` and the 350 e threshold to
about 0.4 mV. A filter at these currents cannot be built on the chip, so
``vdd_in`` comes from vdd's regulator, decoupled on the chip, and must carry
well under 0.1 mV rms in the shaper's band and no step
beyond a fraction of a millivolt: a step of 1 mV down on ``vdd_in`` with a
10 ns edge fires ``hit`` once at tt, ss_1v62_0C and ff_1v98_70C.

``vdd`` carries every other block and the bias pins. A step of 1 mV there is
about 27 to 42 e at the input and 10 mV about 270 to 300 e, below the
threshold; ``out_sh`` moves by 3.1 mV at most and comes back within 2 mV of its
baseline in about 1.3 us. The row ``supply_rejection`` holds this at every
corner: steps of 10 mV up and then down on ``vdd`` with 10 ns edges give no
hit, and ``out_sh`` lies within 1.05 mV (ss_1v62_0C; 0.49 mV at tt, 0.42 mV at
ff_1v98_70C) of its baseline from 50 us after either
step (``signoff run signoff/channel.toml --only spec -j 8`` on commit 48fe993). The records at
three corners, from the supply bench (``make records``), are in
doc/corners.rst, "Supply steps".

A BGO pulse against a step
~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain, the threshold and every row are measured with steps of charge, while
BGO gives its light with a decay of 300 ns. Part of the charge then arrives
after the shaper has begun to fall, so the peak is lower and later than for a
step. Two ideal real poles with the same peaking time would give about 95% of
a step's peak for an exponential current of 300 ns, about 0.37 us later.

The channel itself, with 2000 e as a step and as a 300 ns exponential current
(``make bgo`` on commit eb207cc, doc/records.rst), gives 93.4% of the step's
peak at tt_1v80_27C (65.22 against 69.82 mV), 95.1% at ss_1v62_0C and 91.3% at
ff_1v98_70C, with the peak about 0.36 us later. A threshold of 350 e for a step
is then about 375 e of BGO charge at tt.

Changes from the reference design
---------------------------------

The channel carries the single channel of A 16-Channel Charge Sensitive
Amplifier IC for a PIN Photodiode Array Based PET Detector Module (section 3,
Figure 3) to SKY130, and the reference below means that document.

.. list-table::
   :header-rows: 1
   :widths: 14 28 28 30

   * - Part
     - Reference design
     - This channel
     - Why
   * - Process and supply
     - 1.2 um CMOS at 5 V (section 3, section 4)
     - SKY130 at 1.8 V, 1.62 to 1.98 V, 0 to 70 C
     - The specification's process. The pfet_01v8 threshold near 1.0 V leaves
       little room below vdd, so the input device's drain sits only 0.3 V under
       vdd and the cascode is regulated by a level-shifted auxiliary amplifier
       (doc/design_review.rst, finding 2 of the first review).
   * - Input device
     - p-channel, about 1 mA, sized for 10 pF (section 3, section 4)
     - p-channel, W = 400 um, L = 0.35 um, 20 fingers, about 180 uA in weak
       inversion, sized for 3 pF; regulated cascode and a degenerated,
       filtered load
     - The p-channel device is kept for its lower 1/f noise. The photodiode is
       3 pF, and the power is a thirteenth. The noise at 3 pF is 188 e fwhm at
       tt (estimate), against 212 e fwhm from the reference's fit at 1 us
       (173 + 13 C, section 4, Table 1).
   * - Power
     - 5 mW a channel (section 4)
     - 0.401 mW at tt, 222.6 uA from both supplies (commit 48fe993)
     - A wearable module. The specification allows 0.55 mW.
   * - Feedback capacitor
     - 20 fF, 50 mV/fC (section 3)
     - 20 fF as five 100 fF MIM units in series, 8 mV per 1000 e
     - The same gain. In series, only one 7 um plate's area and edge set 1/Cf,
       so the gain spreads less over the capacitor corners (finding 13 of the
       design review).
   * - Test capacitor
     - 0.16 pF (section 3)
     - 20 fF on chip
     - The specification's value. It adds little to ``in``, and 160 mV on
       ``test`` gives 20000 e.
   * - Reset
     - differential pair forcing the preamplifier output to Vref, its time
       constant set by an external current (section 3)
     - five-transistor pair in weak inversion, tail irst/144 (about 7 pA),
       decay 182 to 262 us over the corners
     - The same technique, scaled to picoamperes so that one nanoampere on a
       pin sets a decay near 200 us.
   * - Shaper
     - same circuit type as the preamplifier with an n-channel input, Cs2/Cf2 =
       250 fF/20 fF = 12.5, shaping times 0.5 to 50 us set by two currents
       (section 3)
     - n-channel cascode amplifier at 3.9 uA, Cs2/Cf2 = 2.47 pF/198 fF = 12.5
       from one MIM cell, R_i of 242 kOhm ahead of the virtual ground, Gf a
       degenerated PMOS transconductor, peaking 0.78 to 1.26 us over the
       corners
     - The same ratio and 100 mV per 1000 e before shaping. Larger capacitors
       cut Gf's noise at the input (finding 3 of the first review), and
       integration through R_i gives two real poles where the amplifier's own
       bandwidth gave a resonant pair (finding 1 of the second review). The
       peaking time is fixed near 1 us, the shortest that BGO's 300 ns decay
       allows with little loss (section 2), so no current sets it.
   * - Baseline holder
     - None.
     - slow pair on a 5 pF capacitor that trims the shaper's input, about 5 ms
     - Gf's mirror mismatch alone would move ``out_sh`` by 13 to 34 mV sigma,
       far beyond the 12 mV of the threshold (finding 4 of the first review).
       With the holder the baseline spreads by 1.03 mV sigma.
   * - Discriminator
     - None. The outputs leave the chip and are buffered and amplified ten
       times in the test module (section 4).
     - continuous-time comparator with about 6 mV of hysteresis, rising
       threshold 350 e, ``hit`` rail to rail
     - The chip flags the crystal of interaction itself, at half the 700 e of a
       511 keV photon (section 2). The hysteresis keeps a slowly falling noisy
       pulse from retriggering (finding 4 of the second review).
   * - Dark current
     - nulled by an on-chip sink, set from outside slightly above the dark
       current because the preamplifier input can supply but not sink current
       (section 4, Figure 5)
     - nulled by a wide-swing cascoded 1:1 NMOS mirror of ``inull`` on chip, with the
       reset loop sourcing or sinking the residual up to its tail
     - The reset loop carries only picoamperes, so ``inull`` must be trimmed
       per channel to a few picoamperes (finding 5 of the first review). The
       reference design pays the shot noise of the dark current twice
       (section 4). Here the kit's device models give the cascoded sink, in
       deep weak inversion, more current noise in ``.noise`` than the 2qI of
       its current, so the channel's noise with dark current is higher than
       that count gives.

Logic
-----

The channel has no logic. It is continuous-time and runs with no clock, and
``hit`` comes straight from the comparator's output inverter. There is
therefore no logic testbench, and no place-and-route flow.
