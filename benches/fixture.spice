* Channel under test with its detector, references, bias pins and loads

.include $ROOT/benches/values.spice

* trim: what inull carries beyond the dark current, the residual of a channel trim
.param trim=0

* Both supplies are PWLs that stay at vdd, so that a deck can step either with
* alter. Each comes through 1 ohm of wiring.
vsupply    vdd_s    0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply    vdd_s    vdd 1
vsupply_in vdd_in_s 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsupply_in vdd_in_s vdd_in 1

* A loose vntol leaves the slow nodes of the preamplifier (its 120 us load-gate
* filter, the 200 us reset loop) a fraction of a millivolt off their DC values,
* and the transient then drifts by millivolts for hundreds of microseconds. With
* the tight vntol the transient operating point needs cshunt (1 aF on every node,
* far below any wire) to converge instead of falling back to a transient solve.
.option vntol=1e-9 cshunt=1e-18

* The inner nodes of the series Cf have no DC path, as on silicon, so every node
* gets 1e15 ohm to ground (below a femtoampere at any node of the channel).
.option rshunt=1e15

* detector, returned to the input device's supply
cdet  in vdd_in {cdet}
ileak vdd_in in {ileak}
inull vdd inull {ileak+trim}

* references through their source impedance
vref_src    vref_s    0 {vref_v}
rref        vref_s    vref 10k
vref_sh_src vref_sh_s 0 {vref_sh_v}
rref_sh     vref_sh_s vref_sh 10k
rvth        vth_s     vth 10k

* bias currents, drawn from vdd
ibias_pre vdd ibias_pre {ibias_pre_i}
irst      vdd irst      {irst_i}
ibias_sh  vdd ibias_sh  {ibias_sh_i}
ibias_cmp vdd ibias_cmp {ibias_cmp_i}

* loads
xsample out_sh 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47
chit    hit 0 10f


* The reset loop and the baseline holder leave nodes that only picoamperes decide,
* so the solver starts from the intended operating point to avoid a false solution.
* Inside the core only its ports and the nets labelled in its layout are set, which
* both views name alike. The latch's node sets are in benches/latch.spice.
.nodeset v(in)=0.83 v(xchan.pre_out)=0.9 v(xchan.cas)=0.52 v(out_sh)=0.5
.nodeset v(xchan.xloops.xcore.load_gate)=1.0
.nodeset v(xchan.xloops.xsh.sum)=0.57 v(xchan.xloops.xsh.hold)=0.39 v(xchan.xloops.xsh.hd)=0.2
