* startup: power-up of the channel from every node at zero
.param cdet=3p ileak=0 trim=0 lag=0
.include $ROOT/benches/values.spice
.include $ROOT/cells/channel.spice
.option gmin=1e-15 num_threads=1

* The channel must start by itself, so this deck keeps its own copy of the
* surroundings without the node sets of benches/fixture.spice. Every source
* starts at zero, so the operating point at time zero is every node at zero.
.option vntol=1e-9 cshunt=1e-18 rshunt=1e15

* Trapezoidal steps of 1 ms ring from sample to sample on out_sh at ff and 70 C,
* by more than its 5 mV window, so this run integrates with gear.
.option method=gear

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

* supply, references and bias pins, 10 us ramps. lag sets the order of the two
* supplies: vdd_in ramps lag after vdd when it is positive, vdd ramps -lag after
* vdd_in when it is negative. The references, the bias pins and inull ramp with
* vdd, and the dark current with vdd_in.
.param t_dd={max(0 - lag, 0)} t_in={max(lag, 0)}
vsupply    vdd_s    0 PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {vdd})
rsupply    vdd_s    vdd 1
vsupply_in vdd_in_s 0 PWL(0 0 {t_in+1p} 0 {t_in+10u} {vdd})
rsupply_in vdd_in_s vdd_in 1
vref_src    vref_s    0 PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {vref_v})
rref        vref_s    vref 10k
vref_sh_src vref_sh_s 0 PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {vref_sh_v})
rref_sh     vref_sh_s vref_sh 10k
vth_src     vth_s     0 PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {vth_v})
rvth        vth_s     vth 10k
ibias_pre vdd ibias_pre PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {ibias_pre_i})
irst      vdd irst      PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {irst_i})
ibias_sh  vdd ibias_sh  PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {ibias_sh_i})
ibias_cmp vdd ibias_cmp PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {ibias_cmp_i})

* detector, returned to vdd_in; trim is the residual of the inull trim, on the sink side when positive
cdet  in vdd_in {cdet}
ileak vdd_in in PWL(0 0 {t_in+1p} 0 {t_in+10u} {ileak})
inull vdd inull PWL(0 0 {t_dd+1p} 0 {t_dd+10u} {ileak+trim})
vtest test 0 0

* loads
xsample out_sh 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
chit    hit 0 10f

.save v(vdd) v(in) v(xchan.pre_out) v(vref) v(out_sh) v(vref_sh) v(hit)

.control
* Steps of up to 1 ms once nothing moves keep the run short. A channel still
* outside a window at the end of the run reads as the run plus 100 ms, above
* the limit.
tran 10u 2 0 1m
let n = length(time)
let stop_ms = time[n-1] * 1e3
let late_ms = stop_ms + 100

let off_pre = abs(v(xchan.pre_out) - v(vref)) gt 0.05
let off_sh = abs(v(out_sh) - v(vref_sh)) gt 0.005
let off_hit = v(hit) gt (v(vdd)[length(time)-1] / 2)

* first sample after the last one outside each window
let next_time = time[1,n-1]
let reset_ms = vecmax(off_pre[0,n-2] * next_time) * 1e3
let holder_ms = vecmax(off_sh[0,n-2] * next_time) * 1e3
let hit_ms = vecmax(off_hit[0,n-2] * next_time) * 1e3

if off_pre[n-1] gt 0.5
  echo "pre_out did not settle within $&stop_ms ms"
  let reset_ms = late_ms
end
if off_sh[n-1] gt 0.5
  echo "out_sh did not settle within $&stop_ms ms"
  let holder_ms = late_ms
end
if off_hit[n-1] gt 0.5
  echo "hit is still high after $&stop_ms ms"
  let hit_ms = late_ms
end

let settle_ms = reset_ms
if holder_ms gt settle_ms
  let settle_ms = holder_ms
end
if hit_ms gt settle_ms
  let settle_ms = hit_ms
end

let in_end = v(in)[n-1]
let pre_end = v(xchan.pre_out)[n-1]
let sh_end = v(out_sh)[n-1]
let hit_top = vecmax(v(hit))
echo "at the end of the run in is at $&in_end V, pre_out at $&pre_end V, out_sh at $&sh_end V"
echo "hit rises to $&hit_top V at most and is low for good after $&hit_ms ms"
echo "reset_ms = $&reset_ms"
echo "holder_ms = $&holder_ms"
echo "settle_ms = $&settle_ms"
.endc
.end
