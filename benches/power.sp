* power: mean supply current over an idle window, bias pins included
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.option gmin=1e-15 num_threads=1

xchan vdd 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

.control
op
* Some mismatch samples end in a transient operating point with the preamplifier
* at a rail. Those are solved again from gmin stepping alone, which then also
* holds for the analyses below.
if abs(v(xchan.pre_out) - v(vref)) gt 0.05
  option noopiter
  op
end
let pre_err = abs(v(xchan.pre_out) - v(vref))
let sh_err = abs(v(out_sh) - v(vref_sh))
if (pre_err gt 0.05) or (sh_err gt 0.02)
  echo "operating point off: pre_out $&pre_err V, out_sh $&sh_err V from their references"
  quit 1
end

tran 10n 5u
meas tran isupply avg i(vsupply) from=1u to=5u
let vsup = v(vdd)
let power_mw = -isupply * vsup[0] * 1e3
echo "power_mw = $&power_mw"
.endc
.end
