* recovery: residual 10 us after a 7000 e pulse, and hits with shaped noise on the threshold
.param cdet=3p ileak=0 qe=7000
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

* The comparator sees about 3 mV rms of shaped noise on silicon (80 e rms), which
* transient devices do not make. It is added on the threshold side, so that out_sh
* stays clean for the residual, as a seeded gaussian held for 0.5 us. Its steps
* start 0.1 us late, so that none falls on the pulse's edge or the end of the run:
* two time points a rounding apart stop the run with a time step too small.
vth_src vth_s 0 dc {vth_v} trrandom(2 0.5u 0.1u 2.9m 0)
vtest   test  0 0

vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f})
rpulse pulse_s pulse 50
cinj   pulse in 20f

.control
set check_at = 5.95u
source benches/hold.ctl
tran 10n 46u
source benches/started.ctl
meas tran base avg v(out_sh) from=5.5u to=6u
meas tran vpk max v(out_sh) from=6u to=11u
meas tran vhigh max v(out_sh) from=16u to=46u
meas tran vlow min v(out_sh) from=16u to=46u
let above = abs(vhigh - base)
let below = abs(vlow - base)
let excursion = above
if below gt above
  let excursion = below
end
let residual_pct = excursion / (vpk - base) * 100
let high = v(hit) gt (v(vdd)/2)
let n = length(high)
let hits = mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1)
echo "residual_pct = $&residual_pct"
echo "hits = $&hits"
.endc
.end
