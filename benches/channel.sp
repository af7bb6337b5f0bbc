* channel: hit decisions over a test pulse train through the on-chip test capacitor
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}

* staircase on test: quiet, then 200 e, 700 e and 2000 e, 15 us apart
.param ke_step={1.602177e-16/20f}
vtest_src test_s 0 PWL(0 0 10u 0 10.02u {0.2*ke_step} 25u {0.2*ke_step} 25.02u {0.9*ke_step}
+ 40u {0.9*ke_step} 40.02u {2.9*ke_step})
rtest test_s test 50

.control
set check_at = 9.95u
source benches/hold.ctl
tran 5n 55u
source benches/started.ctl
let high = v(hit) gt (v(vdd)/2)
let n = length(high)
let rising = (high[1,n-1] - high[0,n-2]) gt 0.5
let t = time[1,n-1]

* pulse charge, expected hits, window start and end
compose charge  values 0   200 700 2000
compose expect  values 0   0   1   1
compose wstart  values 0.5u 10u 25u 40u
compose wstop   values 10u 25u 40u 55u
let errors = 0
if v(hit)[0] gt v(vdd)[0] / 2
  echo "hit is high at rest"
  let errors = 1
end
let k = 0
while k lt 4
  let seen = mean(rising * (t gt wstart[k]) * (t le wstop[k])) * length(rising)
  let q = charge[k]
  echo "pulse $&q e: $&seen hit(s)"
  let errors = errors + abs(seen - expect[k])
  let k = k + 1
end
let hit_errors = errors
echo "hit_errors = $&hit_errors"
.endc
.end
