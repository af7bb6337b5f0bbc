* shaper_step: the shaper alone, driven by a step through a source resistance
.param rsource=66k pre_v=0.9 step_v=8m
.include $ROOT/benches/values.spice
.option gmin=1e-15 num_threads=1 vntol=1e-9 cshunt=1e-18 rshunt=1e15

vsupply vdd 0 {vdd}

* the preamplifier as a source: its resting level, a falling step with a 20 ns
* edge, and its output resistance
vpre     pre_s 0 PWL(0 {pre_v} 4u {pre_v} 4.02u {pre_v - step_v})
rsource  pre_s pre_out {rsource}
vref_src vref 0 {vref_v}
cw_pre_out pre_out 0 10f

* shaper, closed as in the channel, with its next stage and the sampling load
xsh  vdd 0 pre_out out_sh out_sh out_sh vref_sh ibias_sh shaper
xcmp vdd 0 out_sh vth hit ibias_cmp comparator
cw_out_sh out_sh 0 20f
cw_out_sh_cmp out_sh 0 40f
xsample   out_sh 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
chit      hit 0 10f

vref_sh_src vref_sh_s 0 {vref_sh_v}
rref_sh     vref_sh_s vref_sh 10k
vth_src     vth_s 0 {vth_v}
rvth        vth_s vth 10k
ibias_sh    vdd ibias_sh {ibias_sh_i}
ibias_cmp   vdd ibias_cmp {ibias_cmp_i}

* latch at rest with hit low, the values of benches/latch.spice under this
* deck's instance names
.nodeset v(out_sh)=0.5 v(hit)=0
.nodeset v(xsh.sum)=0.57 v(xsh.hold)=0.39 v(xsh.hd)=0.2
.nodeset v(xcmp.left)=0.73 v(xcmp.right)=0.13 v(xcmp.stage2)=1.8

.save v(out_sh) v(pre_out) v(vref) v(vref_sh) v(hit) v(vdd)

.control
set pre = pre_out
set reltol = 1e-5
set trtol = 700
source benches/solve.ctl
if v(hit) gt v(vdd) / 2
  echo "hit is high at rest"
  quit 1
end
let rest = v(out_sh)
set rest_v = "$&rest"
echo "baseline_v = $&rest"

tran 2n 14u 0 10n
let before = -1
meas tran before avg v(out_sh) from=3.5u to=4u
if abs(before - $rest_v) gt 0.0005
  echo "out_sh moved off its operating point before the step"
  quit 1
end
wrdata shaper_step.txt v(out_sh)
.endc
.end
