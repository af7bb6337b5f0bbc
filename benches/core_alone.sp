* core_alone: the preamplifier unloaded, for the model: output resistance, step curve and reset decay
* The core comes from the netlist that the model bench includes.
.param cdet=3p qe=1000 in_start=0.83 pre_start=0.9
.include $ROOT/benches/values.spice
.option gmin=1e-15 num_threads=1

* tight vntol with cshunt, and rshunt for the floating inner nodes of Cf (see the
* channel fixture)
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

* probe current for the output resistance, zero in the transients
iprobe 0 pre_out dc 0 ac 1

* charge through a bench capacitor of 20 fF, 20 ns edge behind 50 ohm
vpulse pulse_s 0 PWL(0 0 6u 0 6.02u {qe*1.602177e-19/20f})
rpulse pulse_s pulse 50
cinj   pulse in 20f

.nodeset v(in)=0.83 v(pre_out)=0.9 v(cas)=0.52
.ic v(in)={in_start} v(pre_out)={pre_start}

.control
set pre = pre_out
set no_shaper
set reltol = 1e-5
set trtol = 700
source benches/solve.ctl

* output resistance at the shaper's band centre, 1/(2 pi 1 us)
let z_out = -1
ac dec 20 10k 10meg
meas ac z_out find vm(pre_out) at=159.2k
let rout_ohm = z_out
echo "rout_ohm = $&rout_ohm"
setplot $op_plot

* the transients start with in and pre_out held at the operating point
let in_op = v(in)
let pre_op = v(pre_out)
set pre_v = "$&pre_op"
echo "pre_rest_v = $&pre_op"
alterparam in_start = $&in_op
alterparam pre_start = $&pre_op

* Step curve. Unloaded, pre_out settles within about 100 ns, so each step is read
* 0.5 us after the charge, where the reset decay has taken about 0.2%; the
* model's fit takes that back out with the decay measured below.
foreach q 1000 2000 5000 10000 15000 20000
  alterparam qe = $q
  reset
  tran 2n 7u
  if abs(v(pre_out)[0] - $pre_v) gt 0.001
    echo "the transient started off its operating point"
    quit 1
  end
  let base = -1
  let after = -1
  meas tran base avg v(pre_out) from=5.5u to=6u
  meas tran after find v(pre_out) at=6.52u
  if abs(base - $pre_v) gt 0.001
    echo "pre_out drifted before the charge"
    quit 1
  end
  let step_v = base - after
  echo "step_v_$q = $&step_v"
end

* reset decay after 2000 e, to 1/e of the step read 0.5 us after the charge
alterparam qe = 2000
reset
tran 20n 806u 0 100n
let base = -1
let after = -1
let back = -1
meas tran base avg v(pre_out) from=5.5u to=6u
meas tran after find v(pre_out) at=6.52u
let level = base - (base - after) / 2.718281828
meas tran back when v(pre_out)=level rise=1 from=6.52u
let decay_us = (back - 6.52u) * 1e6
echo "decay_us = $&decay_us"
.endc
.end
