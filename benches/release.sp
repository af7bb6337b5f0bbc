* release: hit falls after 700 e and rises once for 7000 e, with the channel's own noise on vth
.param cdet=3p ileak=0 noise_v=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

* No node set on the latch here (benches/latch.spice is left out), so hit starts
* from whatever state the operating point finds.
xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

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
set check_at = 5.95u
source benches/hold.ctl

* Noise of out_sh. The noise analysis solves again the operating point that
* hold.ctl checked, with the settings that it left.
noise v(out_sh) vpulse dec 20 100 100meg
let noise_rms = onoise_total
let noise_rms_mv = noise_rms * 1e3
echo "noise_rms_mv = $&noise_rms_mv"
alterparam noise_v = $&noise_rms
reset

tran 50n 42u
source benches/started.ctl
let half = v(vdd)[0] / 2
let high = v(hit) gt half
let n = length(high)
let t = time[1,n-1]
let rises = (high[1,n-1] - high[0,n-2]) gt 0.5
let falls = (high[0,n-2] - high[1,n-1]) gt 0.5
let first = (t gt 6u) * (t lt 22u)
let second = t gt 22u

* hit must be low at rest, rise after the 700 e pulse, and be low again by the
* 7000 e pulse. A hit that never rises or never falls is given the whole gap,
* 16 us, which fails the row.
meas tran rest_max max v(hit) from=5u to=6u
meas tran gap_end find v(hit) at=21.95u
let release_us = 16
let rose = mean(rises * first) * (n - 1)
if (rest_max lt half) and (gap_end lt half) and (rose gt 0)
  let release_us = (vecmax(falls * first * t) - 6u) * 1e6
else
  echo "hit did not rise and fall within the gap: at rest $&rest_max V, rises $&rose, at 21.95 us $&gap_end V"
end
let hits = mean(rises * second) * (n - 1)
meas tran base avg v(out_sh) from=5.5u to=6u
echo "out_sh rests at $&base V"
echo "release_us = $&release_us"
echo "hits = $&hits"
.endc
.end
