* hysteresis: rising and falling trip points of the comparator on a slow triangle
.include $ROOT/benches/values.spice

vsupply   vdd  0 {vdd}
ibias_cmp vdd  ibias_cmp {ibias_cmp_i}
vth_src   vth_s 0 {vth_v}
rvth      vth_s vth 10k

* 0.04 mV/us. The latch regenerates slowly near its trip points, so a faster ramp
* reads the delay as hysteresis.
vinp_src inp_s 0 PWL(0 0.495 5u 0.495 630u 0.520 1255u 0.495)
rinp     inp_s inp 1k
xsample  inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
chit     hit 0 10f

xcmp vdd 0 inp vth hit ibias_cmp comparator

.option gmin=1e-15 num_threads=1

.control
op
if v(hit) gt v(vdd) / 2
  echo "hit is high at rest"
  quit 1
end

tran 50n 1255u
let half = v(vdd)[0] / 2
meas tran v_rise find v(inp) when v(hit)=half rise=1
meas tran v_fall find v(inp) when v(hit)=half fall=1
let hyst_mv = (v_rise - v_fall) * 1e3
let rise_offset_mv = (v_rise - v(vth)[0]) * 1e3
let fall_offset_mv = (v_fall - v(vth)[0]) * 1e3
echo "rise_offset_mv = $&rise_offset_mv"
echo "fall_offset_mv = $&fall_offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "rise_trip_v = $&v_rise"
echo "fall_trip_v = $&v_fall"
.endc
.end
