* A CR-RC pulse of known height and peaking time for benches/peak.ctl, on a 0.5 V
* baseline: amp (t - t0)/tau exp(1 - (t - t0)/tau) from t0 = 6 us peaks at amp,
* tau after t0. A Gaussian bump of height kick and 5 ns sigma at t0 + tau/2 stands
* for the comparator's kick as hit rises: 1 mV turns the slope negative there.
.param amp=30m tau=1u kick=0
bout out_sh 0 V = 0.5 + (time > 6u ? amp * (time - 6u) / tau * exp(1 - (time - 6u) / tau) : 0)
+ + kick * exp(-((time - 6u - tau / 2) / 5n) * ((time - 6u - tau / 2) / 5n))
rout out_sh 0 1k

.control
tran 2n 12u
set base_from = 5.5u
set base_to = 6u
set peak_from = 6u
set peak_to = 12u
source benches/peak.ctl
let peaking_us = (tpk - 6u) * 1e6
echo "peak_mv = $&peak_mv"
echo "peaking_us = $&peaking_us"
.endc
.end
