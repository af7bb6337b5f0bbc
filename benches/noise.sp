* noise: equivalent noise charge, an estimate from .noise at out_sh over the transient gain
.param cdet=3p ileak=0 qe=1000
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f}) ac 1
rpulse pulse_s pulse 50
cinj   pulse in 20f

.control
set check_at = 5.95u
* The noise analysis solves the same operating point as solve.ctl, with the
* settings that it left.
source benches/solve.ctl
noise v(out_sh) vpulse dec 20 100 100meg
set noise_plot = $curplot

source benches/hold.ctl
tran 2n 11u
source benches/started.ctl
meas tran base avg v(out_sh) from=5.5u to=6u
meas tran vpk max v(out_sh) from=6u to=11u
let volts_per_e = (vpk - base) / 1000
set gain = "$&volts_per_e"

setplot $noise_plot
let enc_rms_e = onoise_total / $gain
let enc_fwhm_e = 2.355 * enc_rms_e
echo "ENC is estimated from .noise, because devices are silent in a transient."
echo "gain $gain V per electron at out_sh, output noise over 100 Hz to 100 MHz:"
print onoise_total
echo "enc_rms_e $&enc_rms_e"
echo "enc_fwhm_e = $&enc_fwhm_e"
echo "Contributions at out_sh in V rms (divide by the gain for electrons):"
print all
.endc
.end
