* noise: equivalent noise charge, an estimate from .noise at out_sh over the transient gain
.param cdet=3p ileak=0 qe=1000 e_per_volt=1 rest_v=0.5
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f}) ac 1
rpulse pulse_s pulse 50
cinj   pulse in 20f

* Probe that reads out_sh in electrons once e_per_volt is set from the
* transient, so every contribution of .noise comes out in e rms. Its reference
* is a quiet source at the resting level of out_sh.
eprobe enc 0 out_sh rest {e_per_volt}
vrest  rest 0 {rest_v}

.control
set check_at = 5.95u
* gain
source benches/hold.ctl
tran 2n 11u
source benches/started.ctl
meas tran base avg v(out_sh) from=5.5u to=6u
meas tran vpk max v(out_sh) from=6u to=11u
let volts_per_e = (vpk - base) / 1000
let peak_mv_per_ke = (vpk - base) * 1e3
echo "peak_mv_per_ke = $&peak_mv_per_ke"
let inverse_gain = 1 / volts_per_e
set gain = "$&volts_per_e"
alterparam e_per_volt = $&inverse_gain
alterparam rest_v = $&base
reset

* The noise analysis solves the same operating point again, with the settings
* that the first solve left.
source benches/solve.ctl
noise v(enc) vpulse dec 20 100 100meg 1
echo "Contributions in e rms at out_sh, by device and by noise source:"
print all
let enc_rms_e = onoise_total
let enc_fwhm_e = 2.355 * enc_rms_e
echo "ENC is estimated from .noise, because devices are silent in a transient."
echo "gain $gain V per electron at out_sh, noise over 100 Hz to 100 MHz"
echo "enc_rms_e = $&enc_rms_e"
echo "enc_fwhm_e = $&enc_fwhm_e"
.endc
.end
