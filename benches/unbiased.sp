* unbiased: hit must stay low while the comparator has no bias current
.include $ROOT/benches/values.spice

vsupply   vdd  0 {vdd}
ibias_cmp vdd  ibias_cmp 0
vth_src   vth_s 0 {vth_v}
rvth      vth_s vth 10k

* out_sh at its baseline
vinp_src inp_s 0 0.5
rinp     inp_s inp 1k
xsample  inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
chit     hit 0 10f

xcmp vdd 0 inp vth hit ibias_cmp comparator

.option gmin=1e-15 num_threads=1

.control
op
let hit_level = v(hit)
set hit_op = "$&hit_level"

* With no bias the comparator's nodes move only by leakage, over about a second,
* so the transient starts from zero and runs for 3 s.
tran 1m 3 uic
let half = v(vdd)[0] / 2
meas tran hit_max max v(hit)
let high = (($hit_op gt half) + (hit_max gt half)) gt 0
echo "hit at the operating point $hit_op V, at most $&hit_max V in 3 s"
echo "high = $&high"
.endc
.end
