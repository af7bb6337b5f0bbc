* bias_loss: one bias pin opened for 1 s on a running channel, then restored
.param cdet=3p ileak=200p lost=1
.include $ROOT/benches/values.spice
.include $ROOT/cells/channel.spice
.option gmin=1e-15 num_threads=1
.option vntol=1e-9 cshunt=1e-18 rshunt=1e15 method=gear

* lost picks the pin: 1 ibias_pre, 2 irst, 3 inull, 4 ibias_sh, 5 ibias_cmp.
* The channel powers up as in the start-up bench, runs for 1 s, loses that pin
* with a 10 us edge at 1 s and gets it back at 2 s.
.param keep_pre={lost == 1 ? 0 : 1} keep_rst={lost == 2 ? 0 : 1} keep_null={lost == 3 ? 0 : 1}
.param keep_sh={lost == 4 ? 0 : 1} keep_cmp={lost == 5 ? 0 : 1}
.param t_off=1 t_on=2

* carries lost into the control section
vlost lost_n 0 {lost}

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

* supplies, each through 1 ohm, and references, 10 us ramps from zero
vsupply    vdd_s    0 PWL(0 0 10u {vdd})
rsupply    vdd_s    vdd 1
vsupply_in vdd_in_s 0 PWL(0 0 10u {vdd})
rsupply_in vdd_in_s vdd_in 1
vref_src    vref_s    0 PWL(0 0 10u {vref_v})
rref        vref_s    vref 10k
vref_sh_src vref_sh_s 0 PWL(0 0 10u {vref_sh_v})
rref_sh     vref_sh_s vref_sh 10k
vth_src     vth_s     0 PWL(0 0 10u {vth_v})
rvth        vth_s     vth 10k

* bias pins, the lost one at zero from t_off to t_on
ibias_pre vdd ibias_pre PWL(0 0 10u {ibias_pre_i} {t_off} {ibias_pre_i} {t_off+10u} {ibias_pre_i*keep_pre}
+ {t_on} {ibias_pre_i*keep_pre} {t_on+10u} {ibias_pre_i})
irst      vdd irst PWL(0 0 10u {irst_i} {t_off} {irst_i} {t_off+10u} {irst_i*keep_rst}
+ {t_on} {irst_i*keep_rst} {t_on+10u} {irst_i})
ibias_sh  vdd ibias_sh PWL(0 0 10u {ibias_sh_i} {t_off} {ibias_sh_i} {t_off+10u} {ibias_sh_i*keep_sh}
+ {t_on} {ibias_sh_i*keep_sh} {t_on+10u} {ibias_sh_i})
ibias_cmp vdd ibias_cmp PWL(0 0 10u {ibias_cmp_i} {t_off} {ibias_cmp_i} {t_off+10u} {ibias_cmp_i*keep_cmp}
+ {t_on} {ibias_cmp_i*keep_cmp} {t_on+10u} {ibias_cmp_i})

* detector, returned to vdd_in, with dark current nulled while inull is there
cdet  in vdd_in {cdet}
ileak vdd_in in PWL(0 0 10u {ileak})
inull vdd inull PWL(0 0 10u {ileak} {t_off} {ileak} {t_off+10u} {ileak*keep_null}
+ {t_on} {ileak*keep_null} {t_on+10u} {ileak})
vtest test 0 0

* loads
xsample out_sh 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
chit    hit 0 10f

.save v(vdd) v(in) v(xchan.pre_out) v(vref) v(out_sh) v(vref_sh) v(hit) i(vsupply) i(vsupply_in) v(lost_n)

.control
tran 10u 3 0 1m
let n = length(time)
let next_time = time[1,n-1]
let lost_pin = v(lost_n)[0]
let ready = time ge 0.9
let after = time ge 2

* state just before the pin returns; the supply current is the sum of both pins,
* averaged over time as the power bench does
meas tran idd_gone avg i(vsupply) from=1.9 to=2
meas tran iin_gone avg i(vsupply_in) from=1.9 to=2
meas tran idd_normal avg i(vsupply) from=0.9 to=1
meas tran iin_normal avg i(vsupply_in) from=0.9 to=1
let supply_ua = -(idd_gone + iin_gone) * 1e6
let normal_ua = -(idd_normal + iin_normal) * 1e6
meas tran pre_lost find v(xchan.pre_out) at=2
meas tran sh_lost find v(out_sh) at=2
let high = v(hit) gt (v(vdd)[n-1] / 2)
let hit_lost = vecmax(high * (time ge 1) * (time le 2))
let rising = (high[1,n-1] - high[0,n-2]) gt 0.5
let hits_lost = mean(rising * (next_time ge 1) * (next_time le 2)) * (n - 1)
let hit_end = high[n-1]
meas tran hit_at_return find v(hit) at=2
let hit_settled = vecmax(high * ready * (time lt 1))

* recovery after t_on, by the start-up bench's windows
let off = (abs(v(xchan.pre_out) - v(vref)) gt 0.05) + (abs(v(out_sh) - v(vref_sh)) gt 0.005) + high
let recovery_ms = (vecmax((off[0,n-2] gt 0.5) * after[0,n-2] * next_time) - 2) * 1e3
if recovery_ms lt 0
  let recovery_ms = 0
end
if off[n-1] gt 0.5
  echo "the channel had not recovered by the end of the run"
  let recovery_ms = 1100
end
echo "pin $&lost_pin lost: supply $&supply_ua uA against $&normal_ua uA, pre_out $&pre_lost V, out_sh $&sh_lost V, hit high while lost $&hit_lost ($&hits_lost rising edges, $&hit_at_return V as the pin returns), high before the loss $&hit_settled"
echo "supply_ua = $&supply_ua"
echo "hit_lost = $&hit_lost"
echo "hits_lost = $&hits_lost"
echo "recovery_ms = $&recovery_ms"
.endc
.end
