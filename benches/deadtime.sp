* deadtime: width of hit against the charge of one pulse
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

vpulse pulse_s 0 PWL(0 0 6u 0 6.02u 0)
rpulse pulse_s pulse 50
cinj   pulse in 20f

.save v(out_sh) v(hit) v(vdd) v(vref) v(vref_sh) v(in) v(xchan.pre_out)
.save v(xchan.xloops.xcore.load_gate) v(xchan.xloops.xcore.shift_gate)

.control
set check_at = 5.95u
source benches/hold.ctl

* The pulse amplitude is changed with alter, so every charge starts from the
* same operating point. A hit still high at the end of its window reads as the
* window plus 10 us, which no real width reaches.
setplot const
set charges = ( 200 350 700 2000 7000 20000 )
foreach charge $charges
  let amplitude = $charge * 1.602177e-19 / 20e-15
  alter @vpulse[pwl] = [ 0 0 6u 0 6.02u $&amplitude ]
  tran 5n 46u
  source benches/started.ctl
  let half = v(vdd)[0] / 2
  let base = mean(v(out_sh)[0,10])
  let hit_top = vecmax(v(hit))
  if hit_top lt half
    let width_us = 0
    echo "$charge e: no hit"
  else
    let high = v(hit) gt half
    let n = length(high)
    let rising = (high[1,n-1] - high[0,n-2]) gt 0.5
    let falling = (high[0,n-2] - high[1,n-1]) gt 0.5
    let hits = mean(rising) * length(rising)
    let t_up = vecmin(rising * time[1,n-1] + (1 - rising) * 1)
    let t_down = vecmax(falling * time[1,n-1])
    if high[n-1] gt 0.5
      let width_us = (46u - t_up) * 1e6 + 10
      echo "$charge e: hit still high at the end of the window"
    else
      let width_us = (t_down - t_up) * 1e6
      meas tran release_v find v(out_sh) at=$&t_down
      let release_mv = (release_v - base) * 1e3
      let delay_ns = (t_up - 6.01u) * 1e9
      echo "$charge e: $&hits hit, rising $&delay_ns ns after the pulse and falling with out_sh $&release_mv mV above its baseline"
    end
  end
  echo "width_{$charge}e_us = $&width_us"
end
.endc
.end
