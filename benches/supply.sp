* supply: a step on vdd or on vdd_in seen at pre_out and out_sh, as input charge, hits and recovery time
.param cdet=3p ileak=0 qe=1000
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

* The step comes at 20 us, and 1000 e at 19.9 ms calibrate the charge scale of
* both outputs. The pulse goes last because pre_out takes hundreds of
* microseconds to come back from it, far longer than from a step.
vpulse pulse_s 0 PWL(0 0 19.9m 0 19.90002m {qe*1.602177e-19/20f})
rpulse pulse_s pulse 50
cinj   pulse in 20f

.control
set check_at = 19.9u
source benches/hold.ctl
setplot $op_plot
let supply_op = v(vdd_s)
set vdd_value = "$&supply_op"
setplot const
let vdd_v = $vdd_value
* compose reads a minus sign as a subtraction, so the sign goes apart
compose sizes values 1m 1m 1m 1m 10m 10m 10m 10m
compose signs values 1 1 0 0 1 1 0 0
compose edges values 10n 10u 10n 10u 10n 10u 10n 10u
let steps = sizes * (2 * signs - 1)
foreach stepped vsupply vsupply_in
let k = 0
while k lt 8
  let top = vdd_v + steps[k]
  let rise_end = 20u + edges[k]
  alter @vsupply[pwl] = [ 0 $&vdd_v 1 $&vdd_v ]
  alter @vsupply_in[pwl] = [ 0 $&vdd_v 1 $&vdd_v ]
  strcmp other $stepped vsupply
  if $other eq 0
    alter @vsupply[pwl] = [ 0 $&vdd_v 20u $&vdd_v $&rise_end $&top 1 $&top ]
  else
    alter @vsupply_in[pwl] = [ 0 $&vdd_v 20u $&vdd_v $&rise_end $&top 1 $&top ]
  end
  tran 10n 19.91m 0 0.5u
  source benches/started.ctl

  let pre_quiet = -1
  let pre_cal = -1
  let sh_rest = -1
  let sh_cal = -1
  let sh_quiet = -1
  meas tran pre_quiet find v(xchan.pre_out) at=19.899m
  meas tran pre_cal find v(xchan.pre_out) at=19.903m
  meas tran sh_quiet find v(out_sh) at=19.899m
  meas tran sh_cal max v(out_sh) from=19.9m to=19.91m
  meas tran sh_rest find v(out_sh) at=19.9u
  let pre_per_e = (pre_quiet - pre_cal) / 1000
  let sh_per_e = (sh_cal - sh_quiet) / 1000

  let pre_before = -1
  meas tran pre_before find v(xchan.pre_out) at=19.9u
  let after = (time ge 20u) * (time lt 19.899m)
  let pre_excursion = vecmax(abs(v(xchan.pre_out) - pre_before) * after)
  let sh_excursion = vecmax(abs(v(out_sh) - sh_rest) * after)
  let pre_charge_e = pre_excursion / pre_per_e
  let sh_charge_e = sh_excursion / sh_per_e

  let high = v(hit) gt (v(vdd) / 2)
  let n = length(high)
  let rising = ((high[1,n-1] - high[0,n-2]) gt 0.5) * after[1,n-1]
  let hits = mean(rising) * length(rising)

  * recovery: last samples of out_sh more than 2 mV and of pre_out more than
  * 5 mV off their rest
  let away = (abs(v(out_sh) - sh_rest) gt 2m) * after
  let recovery_us = (vecmax(away * time) - 20u) * 1e6
  if recovery_us lt 0
    let recovery_us = 0
  end
  if vecmax(away * (time ge 19m)) gt 0.5
    echo "out_sh had not come back within 2 mV by the calibration pulse"
  end
  let pre_away = (abs(v(xchan.pre_out) - pre_before) gt 5m) * after
  let pre_recovery_us = (vecmax(pre_away * time) - 20u) * 1e6
  if pre_recovery_us lt 0
    let pre_recovery_us = 0
  end
  if vecmax(pre_away * (time ge 19m)) gt 0.5
    echo "pre_out had not come back within 5 mV by the calibration pulse"
  end

  let step_mv = steps[k] * 1e3
  let edge_us = edges[k] * 1e6
  echo "step on $stepped $&step_mv mV, edge $&edge_us us: pre_out $&pre_excursion V ($&pre_charge_e e), out_sh $&sh_excursion V ($&sh_charge_e e), $&hits hit(s), out_sh back within 2 mV after $&recovery_us us, pre_out within 5 mV after $&pre_recovery_us us"
  let k = k + 1
  setplot const
end
end
.endc
.end
