* power: mean current of both supplies over an idle window, bias pins included
.param cdet=3p ileak=0
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/latch.spice
.include $ROOT/benches/start.spice
.option gmin=1e-15 num_threads=1

xchan vdd vdd_in 0 in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit channel

vth_src vth_s 0 {vth_v}
vtest   test  0 0

.control
set check_at = 5u
source benches/hold.ctl
tran 10n 5u
source benches/started.ctl
meas tran isupply avg i(vsupply) from=1u to=5u
meas tran isupply_in avg i(vsupply_in) from=1u to=5u
let vsup = v(vdd_s)
let power_mw = -(isupply + isupply_in) * vsup[0] * 1e3
let input_share_pct = isupply_in / (isupply + isupply_in) * 100
echo "vdd_in carries $&input_share_pct % of the supply current"
echo "power_mw = $&power_mw"
.endc
.end
