* recovery: residual 10 us after a 7000 e pulse, and hits with shaped noise on the threshold
.param cdet=3p ileak=0 qe=7000
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.param in_start=0.83 pre_start=0.9
.ic v(in)={in_start} v(xchan.pre_out)={pre_start}
.option gmin=1e-15 num_threads=1

xchan vdd 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

* The comparator sees about 3 mV rms of shaped noise on silicon (80 e rms), which
* transient devices do not make. We add it on the threshold side, so that out_sh
* stays clean for the residual, as a seeded gaussian held for 0.5 us.
vth_src vth_s 0 dc {vth_v} trrandom(2 0.5u 0 2.9m 0)
vtest   test  0 0

vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f})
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
tran 10n 46u
if abs(v(xchan.pre_out)[0] - v(vref)[0]) gt 0.05
  echo "the transient started off its operating point"
  quit 1
end
meas tran base avg v(out_sh) from=5.5u to=6u
meas tran vpk max v(out_sh) from=6u to=11u
meas tran vhigh max v(out_sh) from=16u to=46u
meas tran vlow min v(out_sh) from=16u to=46u
let above = abs(vhigh - base)
let below = abs(vlow - base)
let excursion = above
if below gt above
  let excursion = below
end
let residual_pct = excursion / (vpk - base) * 100
let high = v(hit) gt (v(vdd)/2)
let n = length(high)
let hits = mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1)
echo "residual_pct = $&residual_pct"
echo "hits = $&hits"
.endc
.end
