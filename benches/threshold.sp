* threshold: charge at which hit first rises, by binary search on the pulser amplitude
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

* No node set on the latch (benches/latch.spice is left out): with them, one
* mismatch sample at tt fell back on the transient solve of its operating point
* and did not finish in 30 minutes. A latch that starts high is caught below.
xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

* The amplitude is changed with alter, which needs no reload, so the sample's
* mismatch draw stays the same through the whole search. The pulse waits 6 us,
* which the start of each transient needs to settle after its operating point.
vpulse pulse_s 0 PWL(0 0 6u 0 6.02u 0)
rpulse pulse_s pulse 50
cinj   pulse in 20f

.control
set check_at = 5.95u
source benches/hold.ctl
tran 5n 9.5u
source benches/started.ctl
let base = v(out_sh)[0]
echo "out_sh rests at $&base V"
set rest_high = 0
if v(hit)[0] gt v(vdd)[0] / 2
  set rest_high = 1
end

* search state lives in the const plot, which every tran plot can see
setplot const
if $rest_high eq 1
  echo "hit is high at rest"
  let threshold_e = 0
else
  let low = 0
  let high = 1000
  let step = 0
  while step lt 8
    let middle = (low + high) / 2
    let amplitude = middle * 1.602177e-19 / 20e-15
    alter @vpulse[pwl] = [ 0 0 6u 0 6.02u $&amplitude ]
    tran 5n 9.5u
    source benches/started.ctl
    meas tran hit_peak max v(hit) from=6u to=9.5u
    if hit_peak / v(vdd)[0] gt 0.5
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let threshold_e = (low + high) / 2
end
echo "threshold_e = $&threshold_e"
.endc
.end
