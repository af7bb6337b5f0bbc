* pulses: out_sh and hit for 700 e and 2000 e, written out for doc/pulses.png
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

* 700 e at 10 us and 2000 e more at 30 us on the 20 fF bench capacitor, so the
* charge is exact at every corner, where the on-chip test capacitor is not.
.param ke_step={1.602177e-16/20f}
vpulse pulse_s 0 PWL(0 0 10u 0 10.02u {0.7*ke_step} 30u {0.7*ke_step} 30.02u {2.7*ke_step})
rpulse pulse_s pulse 50
cinj   pulse in 20f

.save v(out_sh) v(hit) v(vdd) v(vref) v(vref_sh) v(in) v(xchan.pre_out)
.save v(xchan.xloops.xcore.load_gate) v(xchan.xloops.xcore.shift_gate)

.control
set check_at = 9.95u
source benches/hold.ctl
tran 5n 50u
source benches/started.ctl

* waveforms into the run folder
set wr_singlescale
set wr_vecnames
wrdata pulses.txt v(out_sh) v(hit)

meas tran base avg v(out_sh) from=9.5u to=10u
meas tran top_700 max v(out_sh) from=10u to=20u
meas tran top_2000 max v(out_sh) from=30u to=40u
let peak_700e_mv = (top_700 - base) * 1e3
let peak_2000e_mv = (top_2000 - base) * 1e3

* width of hit after each pulse, which is the dead time
let high = v(hit) gt (v(vdd)/2)
let n = length(high)
let rising = (high[1,n-1] - high[0,n-2]) gt 0.5
let falling = (high[0,n-2] - high[1,n-1]) gt 0.5
let t = time[1,n-1]
let hits = mean(rising) * (n - 1)
if abs(hits - 2) gt 0.5
  echo "$&hits hits where each pulse should give one"
  quit 1
end
let first = t lt 30u
let second = t ge 30u
let width_700e_us = (vecmax(falling * first * t) - vecmin(rising * first * t + (1 - rising * first))) * 1e6
let width_2000e_us = (vecmax(falling * second * t) - vecmin(rising * second * t + (1 - rising * second))) * 1e6
echo "peak_700e_mv = $&peak_700e_mv"
echo "peak_2000e_mv = $&peak_2000e_mv"
echo "hits = $&hits"
echo "width_700e_us = $&width_700e_us"
echo "width_2000e_us = $&width_2000e_us"
.endc
.end
