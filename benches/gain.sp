* gain: shaped peak per 1000 e and peaking time
.param cdet=3p ileak=0 qe=1000
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

* 1000 e on the 20 fF bench capacitor, 20 ns edge behind 50 ohm. The pulse waits
* 6 us, which the start of the transient needs to settle after the operating point.
vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f})
rpulse pulse_s pulse 50
cinj   pulse in 20f

.control
set check_at = 5.95u
source benches/hold.ctl
tran 2n 11u
source benches/started.ctl
set base_from = 5.5u
set base_to = 6u
set peak_from = 6u
set peak_to = 11u
source benches/peak.ctl
let peak_mv_per_ke = peak_mv
let peaking_us = (tpk - 6.01u) * 1e6
echo "peak_mv_per_ke = $&peak_mv_per_ke"
echo "peaking_us = $&peaking_us"
.endc
.end
