* noise: equivalent noise charge, an estimate from .noise at out_sh over the transient gain
.param cdet=3p ileak=0 qe=1000
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.param in_start=0.83 pre_start=0.9
.ic v(in)={in_start} v(xchan.pre_out)={pre_start}
.option gmin=1e-15 num_threads=1

xchan vdd 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f}) ac 1
rpulse pulse_s pulse 50
cinj   pulse in 20f

.control
* The reset loop, the holder and the nulling mirror at zero current leave nodes
* that only picoamperes decide, and on some corners and samples ngspice lands with
* the preamplifier at a rail. The solve is then repeated with other settings.
op
set tries = 0
repeat 3
  if abs(v(xchan.pre_out) - v(vref)) gt 0.05
    if $tries eq 0
      option vntol=1e-6
    end
    if $tries eq 1
      option noopiter
    end
    if $tries eq 2
      option vntol=1e-9
    end
    op
  end
  let next = $tries + 1
  set tries = "$&next"
end
let pre_err = abs(v(xchan.pre_out) - v(vref))
let sh_err = abs(v(out_sh) - v(vref_sh))
if (pre_err gt 0.05) or (sh_err gt 0.02)
  echo "operating point off: pre_out $&pre_err V, out_sh $&sh_err V from their references"
  quit 1
end

* The transient's own operating point starts with in and pre_out held where the
* operating point above put them, because its solver fails where that one did not.
let in_op = v(in)
let pre_op = v(xchan.pre_out)
alterparam in_start = $&in_op
alterparam pre_start = $&pre_op
reset
tran 2n 11u
if abs(v(xchan.pre_out)[0] - v(vref)[0]) gt 0.05
  echo "the transient started off its operating point"
  quit 1
end
meas tran base avg v(out_sh) from=5.5u to=6u
meas tran vpk max v(out_sh) from=6u to=11u
let volts_per_e = (vpk - base) / 1000
set gain = "$&volts_per_e"

* The noise analysis solves its own operating point, checked here first.
op
set tries = 0
repeat 3
  if abs(v(xchan.pre_out) - v(vref)) gt 0.05
    if $tries eq 0
      option vntol=1e-6
    end
    if $tries eq 1
      option noopiter
    end
    if $tries eq 2
      option vntol=1e-9
    end
    op
  end
  let next = $tries + 1
  set tries = "$&next"
end
let pre_err = abs(v(xchan.pre_out) - v(vref))
let sh_err = abs(v(out_sh) - v(vref_sh))
if (pre_err gt 0.05) or (sh_err gt 0.02)
  echo "operating point off: pre_out $&pre_err V, out_sh $&sh_err V from their references"
  quit 1
end
noise v(out_sh) vpulse dec 20 100 100meg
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
