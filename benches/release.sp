* release: hit after 700 e and 7000 e with 200 pA of nulled dark current and the channel's own noise on vth
.param cdet=3p ileak=200p noise_v=0 hold_r=1
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

* No node set on the latch here (benches/latch.spice is left out), so hit starts
* from whatever state the operating point finds.
xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

* The nulling sink at 200 pA has nodes that only picoamperes decide. Without a
* start there, the solve of a trimmed sample can fall back on the transient one
* and land with pre_out at a rail.
.nodeset v(inull)=0.37 v(xchan.xloops.xnull.gdf)=0.37 v(xchan.xloops.xnull.gd)=0.12
.nodeset v(xchan.xloops.xnull.x)=0.12 v(xchan.xloops.xnull.vcas)=0.52 v(xchan.xloops.xnull.gcf)=0.52
.nodeset v(xchan.xloops.xnull.pb)=1.03

* Shot noise of the dark current. Current sources make no noise in .noise, so
* the short-circuit noise current of a resistor, 4kT/R, is copied into in by a
* current-controlled source. R is 2kT/(qI) at 27 C, and tc1 = 1/300.15 K makes it
* follow the absolute temperature, so 4kT/R stays 2qI at every corner. The
* resistor has no voltage across it, so it carries no DC and loads no node.
.model shot_res r tnom=27 tc1={1/300.15}
vshot shot 0 0
rshot shot 0 shot_res r={2*1.380649e-23*300.15/(1.602177e-19*ileak)}
fshot vdd_in in vshot 1

* in held at its working level while the sink's ratio is read, then let go: 1e18
* ohm is a thousand times rshunt
vhold in_hold 0 0.83
rhold in in_hold {hold_r}

* threshold noise: a unit gaussian held 0.5 us, scaled to the rms of out_sh. Its
* steps start 0.1 us late, so that none falls on a pulse's edge or the end of the
* run: two time points a rounding apart stop the run with a time step too small.
vunit   unit  0 dc 0 trrandom(2 0.5u 0.1u 1 0)
vth_src vth_m 0 {vth_v}
enoise  vth_s vth_m unit 0 {noise_v}
vtest   test  0 0

* 700 e at 6 us, then 7000 e more at 22 us
vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {700*1.602177e-19/20f} 22u {700*1.602177e-19/20f} 22.02u {7700*1.602177e-19/20f}) ac 1
rpulse pulse_s pulse 50
cinj   pulse in 20f

.control
* Under mismatch the sink's own error at 200 pA is a few percent, several
* picoamperes, which is more than the reset loop carries, and about a third of
* the samples rail. inull is trimmed per sample, as every channel must be
* (datasheet, "Trimming the nulling current"), so that the sink's output
* carries the dark current. The sink's ratio is read at a first operating point
* with in held, because an untrimmed sample rails and pulls in down until the
* sink leaves saturation.
op
let dark = @ileak[dc]
set dark = "$&dark"
let sink = @m.xchan.xloops.xnull.xmc2.msky130_fd_pr__nfet_01v8[id]
let trim_a = dark * dark / sink - dark
let trim_pa = trim_a * 1e12
echo "sink at $&sink A before its trim, with in held"
echo "trim_pa = $&trim_pa"
alterparam trim = $&trim_a
alterparam hold_r = 1e18
reset

set check_at = 5.95u
source benches/hold.ctl

* Noise of out_sh. The noise analysis solves the operating point again, and a
* solve that falls back on the transient one can land with the preamplifier at
* a rail, where the gain collapses. The gain from vpulse to out_sh peaks near 6
* at every corner, so a peak under 3 stops the run.
noise v(out_sh) vpulse dec 20 100 100meg 1
set totals = $curplot
setplot previous
let gain_peak = vecmax(onoise_spectrum / inoise_spectrum)
echo "noise_gain_peak = $&gain_peak"
if gain_peak lt 3
  echo "the noise analysis found the channel off its operating point"
  quit 1
end

* What 2qI should give: the transimpedance from in to out_sh, read from the gain
* from vpulse through the 20 fF injection capacitor, squared and summed over the
* band (trapezoids on the 20 points a decade).
let f = frequency
let nf = length(f)
let z2 = (onoise_spectrum / inoise_spectrum / (2 * pi * f * 20f))^2
let shot_density = 2 * 1.602177e-19 * $dark
let strips = (f[1,nf-1] - f[0,nf-2]) * (z2[1,nf-1] + z2[0,nf-2]) / 2
let shot_expected_mv = sqrt(shot_density * mean(strips) * (nf - 1)) * 1e3
echo "shot_expected_mv = $&shot_expected_mv"

setplot $totals
let noise_rms = onoise_total
let noise_rms_mv = noise_rms * 1e3
let shot_mv = onoise_total_rshot * 1e3
let sink_mv = sqrt(onoise_total.m.xchan.xloops.xnull.xmc2.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xchan.xloops.xnull.xmd2.msky130_fd_pr__nfet_01v8^2) * 1e3
echo "noise_rms_mv = $&noise_rms_mv"
echo "shot_mv = $&shot_mv"
echo "sink_output_mv = $&sink_mv"
alterparam noise_v = $&noise_rms
reset

tran 50n 42u
source benches/started.ctl

* The held noise repeats with the seed, so its first draws tell the samples apart.
let draw_a = 0
let draw_b = 0
let draw_c = 0
meas tran draw_a find v(unit) at=0.35u
meas tran draw_b find v(unit) at=0.85u
meas tran draw_c find v(unit) at=1.35u
echo "first draws of the threshold noise: $&draw_a $&draw_b $&draw_c"

* Edges of hit, each placed at the later of its two time points
let half = v(vdd)[0] / 2
let high = v(hit) gt half
let n = length(high)
let t = time[1,n-1]
let rises = (high[1,n-1] - high[0,n-2]) gt 0.5
let falls = (high[0,n-2] - high[1,n-1]) gt 0.5

* A pulse owns the time while out_sh is more than 2 mV above its baseline: from
* its first rise through that level to its first fall back after the peak (1 us
* on, past any kick of the latch on the rising edge). A rise outside those
* windows is a stray hit. The undershoot after 7000 e only takes out_sh further
* from the trip, so the window does not wait for it. A window that does not
* close before the next pulse, or before the end of the run, voids the run.
let base = 0
meas tran base avg v(out_sh) from=5.5u to=6u
let level = base + 2m
let open_700 = 0
meas tran open_700 when v(out_sh)=level rise=1 from=6u to=7u
let close_700 = 0
meas tran close_700 when v(out_sh)=level fall=1 from=7u to=22u
let open_7000 = 0
meas tran open_7000 when v(out_sh)=level rise=1 from=22u to=23u
let close_7000 = 0
meas tran close_7000 when v(out_sh)=level fall=1 from=23u
let window_700_us = (close_700 - open_700) * 1e6
let window_7000_us = (close_7000 - open_7000) * 1e6
echo "out_sh rests at $&base V"
echo "window_700_us = $&window_700_us"
echo "window_7000_us = $&window_7000_us"

let window_700 = (t gt open_700) * (t le close_700)
let window_7000 = (t gt open_7000) * (t le close_7000)
let rest = 1 - window_700 - window_7000

* edges, for the record
let k = 0
while k lt n - 1
  if rises[k] gt 0.5
    let edge_us = t[k] * 1e6
    let edge_mv = (v(out_sh)[k+1] - base) * 1e3
    echo "hit rises at $&edge_us us, out_sh $&edge_mv mV above its baseline"
  end
  if falls[k] gt 0.5
    let edge_us = t[k] * 1e6
    let edge_mv = (v(out_sh)[k+1] - base) * 1e3
    echo "hit falls at $&edge_us us, out_sh $&edge_mv mV above its baseline"
  end
  let k = k + 1
end

* hit as each window opens, for the record. A stray hit may still be high
* there; the pulse's own rise follows once the noise lets it fall.
let open_hit = 0
meas tran open_hit find v(hit) at=$&open_700
let high_at_700 = open_hit gt half
let open_hit = 0
meas tran open_hit find v(hit) at=$&open_7000
let high_at_7000 = open_hit gt half
let end_high = high[n-1]

* 700 e: exactly one rise in its window, and a fall after that rise before the
* 7000 e pulse's window opens. Anything else is given the whole gap, 16 us,
* which fails the row.
let rises_700 = floor(mean(rises * window_700) * (n - 1) + 0.5)
let rise_700 = vecmax(rises * window_700 * t)
let fall_mask = falls * (t gt rise_700) * (t lt open_7000)
let fall_700 = vecmin(fall_mask * t + (1 - fall_mask) * 1)
let release_us = 16
if (rises_700 eq 1) and (fall_700 lt open_7000)
  let release_us = (fall_700 - 6u) * 1e6
else
  echo "hit did not rise once for 700 e and fall before the 7000 e pulse"
end
echo "hit_high_at_700 = $&high_at_700"
echo "rises_700 = $&rises_700"
echo "release_us = $&release_us"

* 7000 e: each rise in the window after the first is a retrigger. hits reads 1
* only for one rise, no retrigger and hit low at the end, so a single rise with
* hit high at the end counts 2.
let rises_7000 = floor(mean(rises * window_7000) * (n - 1) + 0.5)
let retriggers = 0
if rises_7000 gt 1
  let retriggers = rises_7000 - 1
end
let hits = rises_7000
if (rises_7000 eq 1) and (end_high gt 0.5)
  let hits = 2
end
echo "hit_high_at_7000 = $&high_at_7000"
echo "hit_high_at_end = $&end_high"
echo "rises_7000 = $&rises_7000"
echo "retriggers = $&retriggers"
echo "hits = $&hits"

let stray_hits = floor(mean(rises * rest) * (n - 1) + 0.5)
echo "stray_hits = $&stray_hits"
.endc
.end
