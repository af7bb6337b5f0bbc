* bgo: shaped peak for a 300 ns exponential photodiode current against a step of the same charge
.param cdet=3p ileak=0 qe=2000 tau_bgo=300n rise_bgo=1n step_on=1 bgo_on=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

* step through the 20 fF bench capacitor, as in the gain bench
vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {step_on*qe*1.602177e-19/20f})
rpulse pulse_s pulse 50
cinj   pulse in 20f

* The photodiode is a current source into in, like the dark current. With both
* delays equal, EXP gives I2 (exp(-t/tau2) - exp(-t/tau1)), whose charge is
* exactly I2 (tau2 - tau1). The 1 ns rise stands for the diode's collection.
isig  vdd isig EXP(0 {bgo_on*qe*1.602177e-19/(tau_bgo-rise_bgo)} 6u {rise_bgo} 6u {tau_bgo})
vsig  isig in 0

.control
set check_at = 5.95u
source benches/hold.ctl

* step
tran 2n 12u
source benches/started.ctl
wrdata step_out_sh.txt v(out_sh)
set base_from = 5.5u
set base_to = 6u
set peak_from = 6u
set peak_to = 12u
source benches/peak.ctl
let step_peak = peak_mv
let step_time = (tpk - 6.01u) * 1e6
set step_peak_text = "$&step_peak"
set step_time_text = "$&step_time"

* exponential current, from the same operating point
alterparam step_on = 0
alterparam bgo_on = 1
reset
tran 2n 12u
source benches/started.ctl
wrdata bgo_out_sh.txt v(out_sh)
* the same windows as the step's
source benches/peak.ctl
meas tran charge integ i(vsig) from=5.9u to=12u

let step_peak_mv = $step_peak_text
let step_peaking_us = $step_time_text
let bgo_peak_mv = peak_mv
let bgo_peaking_us = (tpk - 6u) * 1e6
let bgo_charge_e = abs(charge) / 1.602177e-19
let deficit_pct = 100 * (1 - bgo_peak_mv / step_peak_mv)
echo "step_peak_mv = $&step_peak_mv"
echo "step_peaking_us = $&step_peaking_us"
echo "bgo_peak_mv = $&bgo_peak_mv"
echo "bgo_peaking_us = $&bgo_peaking_us"
echo "bgo_charge_e = $&bgo_charge_e"
echo "deficit_pct = $&deficit_pct"
.endc
.end
