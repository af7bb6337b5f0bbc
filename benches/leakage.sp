* leakage: preamplifier output against vref with the nulling current matched to the dark current
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

.control
* The figure itself judges a preamplifier at a rail.
set allow_off
source benches/solve.ctl
let baseline_shift_mv = abs(v(xchan.pre_out) - v(vref)) * 1e3
let in_v = v(in)
echo "input node at $&in_v V"
echo "baseline_shift_mv = $&baseline_shift_mv"
.endc
.end
