* PET readout channel, top level

* The amplifier outputs and the two slow loops' sense inputs are ports here, so
* that the stability bench can open each loop; channel below closes them.
.subckt channel_open vdd vdd_in vss in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp
+ out_sh hit pre_amp pre_out aux cas sh_amp rst_sense hold_sense

xcore vdd vdd_in vss in pre_amp pre_out rst_sense test vref ibias_pre irst aux cas core
xnull vdd vss in inull null_sink
xsh   vdd vss pre_out sh_amp out_sh hold_sense vref_sh ibias_sh shaper
xcmp  vdd vss out_sh vth hit ibias_cmp comparator

* wire load estimates, for the routes outside the drawn core
cw_in      in      vss 10f
cw_pre_out pre_out vss 10f
cw_out_sh  out_sh  vss 20f
cw_out_sh_cmp out_sh vss 40f $ allowance for the comparator's trim DAC and its drawn cross-quad wiring

.ends channel_open

.subckt channel vdd vdd_in vss in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit
xloops vdd vdd_in vss in test vref vref_sh vth ibias_pre irst inull ibias_sh ibias_cmp out_sh hit
+ pre_out pre_out cas cas out_sh pre_out out_sh channel_open
.ends channel
