* rejection: 10 mV steps up and down on vdd, hits and out_sh from its baseline 50 us after each
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

.control
set check_at = 9.95u
source benches/hold.ctl

* step up at 10 us, back down at 130 us, 10 ns edges
setplot $op_plot
let supply_op = v(vdd_s)
set vdd_value = "$&supply_op"
setplot const
let low = $vdd_value
let high = low + 10m
alter @vsupply[pwl] = [ 0 $&low 10u $&low 10.01u $&high 130u $&high 130.01u $&low 1 $&low ]
tran 10n 250u 0 0.2u
source benches/started.ctl

meas tran base avg v(out_sh) from=5u to=10u
let after_up = (time ge 60u) * (time le 130u)
let after_down = time ge 180u
let offset_up_mv = vecmax(abs(v(out_sh) - base) * after_up) * 1e3
let offset_down_mv = vecmax(abs(v(out_sh) - base) * after_down) * 1e3
let peak_mv = vecmax(abs(v(out_sh) - base) * (time ge 10u)) * 1e3
echo "out_sh from its baseline: $&peak_mv mV at most, $&offset_up_mv mV from 50 us after the step up, $&offset_down_mv mV from 50 us after the step down"
let supply_offset_mv = offset_up_mv
if offset_down_mv gt offset_up_mv
  let supply_offset_mv = offset_down_mv
end

let rising = v(hit) gt (v(vdd) / 2)
let n = length(rising)
let supply_hits = mean(((rising[1,n-1] - rising[0,n-2]) gt 0.5) * (time[1,n-1] ge 10u)) * (n - 1)
if rising[0] gt 0.5
  echo "hit was high at the start"
  let supply_hits = supply_hits + 1
end
echo "supply_hits = $&supply_hits"
echo "supply_offset_mv = $&supply_offset_mv"
.endc
.end
