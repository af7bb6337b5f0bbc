* decay: time constant of the reset loop after a 2000 e pulse, from the preamplifier output
.param cdet=3p ileak=0 qe=2000 gmin_shunt=1e-15
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

* gmin_shunt lets a record run the decay at another gmin; .option cannot take
* a parameter, so the control block sets it
.csparam gmin_value={gmin_shunt}

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f})
rpulse pulse_s pulse 50
cinj   pulse in 20f

.control
set check_at = 5.95u
option gmin=$&gmin_value
* The decay time is read off the waveform as the time for the output to come back
* to 1/e of its excursion, so a reset loop that is not a single exponential is
* judged by what it does.
source benches/hold.ctl
tran 100n 1006u
source benches/started.ctl
meas tran rest avg v(xchan.pre_out) from=5u to=6u
meas tran low min v(xchan.pre_out) from=6u to=30u
let target = rest - (rest - low) / exp(1)
meas tran back when v(xchan.pre_out)=target rise=1 from=6u
let decay_us = (back - 6.01u) * 1e6
let step_mv = (rest - low) * 1e3
echo "preamplifier output steps $&step_mv mV below rest"
echo "decay_us = $&decay_us"
.endc
.end
