* core_step: preamplifier output step per 1000 e, core alone with the shaper's input as its load
.param cdet=3p qe=1000 in_start=0.83 pre_start=0.9 load_start=1.02 shift_start=0.67
.include $ROOT/benches/values.spice
.include $ROOT/cells/core.spice
.option gmin=1e-15 num_threads=1

* The tight vntol needs cshunt for the transient operating point (see the
* channel fixture). The inner nodes of the series Cf have no DC path, so every
* node gets 1e15 ohm to ground.
.option vntol=1e-9 cshunt=1e-18 rshunt=1e15

vsupply    vdd_s    0 {vdd}
rsupply    vdd_s    vdd 1
vsupply_in vdd_in_s 0 {vdd}
rsupply_in vdd_in_s vdd_in 1

* pre_amp, rst_sense and aux are joined here as the channel joins them
xcore vdd vdd_in 0 in pre_out pre_out pre_out test vref ibias_pre irst cas cas core

* detector, references and bias currents
cdet      in vdd_in {cdet}
vref_src  vref_s 0 {vref_v}
rref      vref_s vref 10k
vtest     test 0 0
ibias_pre vdd ibias_pre {ibias_pre_i}
irst      vdd irst {irst_i}

* shaper input: its R_i, and its Cs2 of 12.5 units of 9.525 um as one plate of the
* same area, to ground
xri  pre_out ri_mid 0 sky130_fd_pr__res_high_po W=0.35 L=243
xcs2 ri_mid 0 sky130_fd_pr__cap_mim_m3_1 W=33.68 L=33.68

* 1000 e through a bench capacitor of 20 fF, 20 ns edge behind 50 ohm
vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f})
rpulse pulse_s pulse 50
cinj   pulse in 20f

* load_gate is labelled in the core's layout, so it has one name on both views
.nodeset v(in)=0.83 v(pre_out)=0.9 v(cas)=0.52 v(xcore.load_gate)=1.0
.ic v(in)={in_start} v(pre_out)={pre_start}
.ic v(xcore.load_gate)={load_start} v(xcore.shift_gate)={shift_start}

.control
* tight reltol, as benches/hold.ctl sets for the channel: the reset tail is a
* picoampere node, and within the default it lands millivolts off
set reltol = 1e-5
set trtol = 700
set pre = pre_out
set no_shaper
source benches/solve.ctl

* the transient starts with in, pre_out and the two filtered bias gates held
* at the operating point
let in_op = v(in)
let pre_op = v(pre_out)
let load_op = v(xcore.load_gate)
let shift_op = v(xcore.shift_gate)
set pre_v = "$&pre_op"
alterparam in_start = $&in_op
alterparam pre_start = $&pre_op
alterparam load_start = $&load_op
alterparam shift_start = $&shift_op
reset
tran 2n 10u
if abs(v(pre_out)[0] - $pre_v) gt 0.001
  echo "the transient started off its operating point"
  quit 1
end

* Cs2 charges through R_i and the preamplifier's output with about 0.7 us, so the
* step is read 2 us after the charge: at tt it reads 1.7% below its value 4 us
* after, and the reset decay has taken less than 1% of it.
meas tran base avg v(pre_out) from=5.5u to=6u
meas tran settled avg v(pre_out) from=7.9u to=8.1u
let before = $pre_v - base
echo "pre_out drift before the charge = $&before V"
if abs(before) gt 0.002
  echo "pre_out drifted before the charge"
  quit 1
end
let step_mv_per_ke = (base - settled) * 1e3
echo "step_mv_per_ke = $&step_mv_per_ke"
.endc
.end
