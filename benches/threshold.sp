* threshold: charge at which hit first rises, by binary search on the pulser amplitude
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.param in_start=0.83 pre_start=0.9
.ic v(in)={in_start} v(xchan.pre_out)={pre_start}
.option gmin=1e-15 num_threads=1

xchan vdd 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

* The amplitude is changed with alter, which needs no reload, so the sample's
* mismatch draw stays the same through the whole search. The pulse waits 6 us,
* which the start of each transient needs to settle after its operating point.
vpulse pulse_s 0 PWL(0 0 6u 0 6.02u 0)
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
tran 5n 9.5u
if abs(v(xchan.pre_out)[0] - v(vref)[0]) gt 0.05
  echo "the transient started off its operating point"
  quit 1
end
let base = v(out_sh)[0]
echo "out_sh rests at $&base V"
set rest_high = 0
if v(hit)[0] gt v(vdd)[0] / 2
  set rest_high = 1
end

* search state lives in the const plot, which every tran plot can see
setplot const
if $rest_high eq 1
  echo "hit is high at rest"
  let threshold_e = 0
else
  let low = 0
  let high = 1000
  let step = 0
  while step lt 8
    let middle = (low + high) / 2
    let amplitude = middle * 1.602177e-19 / 20e-15
    alter @vpulse[pwl] = [ 0 0 6u 0 6.02u $&amplitude ]
    tran 5n 9.5u
    if abs(v(xchan.pre_out)[0] - v(vref)[0]) gt 0.05
      echo "a search step started off its operating point"
      quit 1
    end
    meas tran hit_peak max v(hit) from=6u to=9.5u
    if hit_peak / v(vdd)[0] gt 0.5
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let threshold_e = (low + high) / 2
end
echo "threshold_e = $&threshold_e"
.endc
.end
