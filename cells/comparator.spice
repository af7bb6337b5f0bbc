* comparator with hysteresis, rising trip on inp

.subckt comparator vdd vss inp inn hit ibias_cmp

* bias
XMB0 ibias_cmp ibias_cmp vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pin diode, 2 uA
XMB1 pbias ibias_cmp vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA to pmos diode
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference, 0.5 uA
XMP1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=1 nf=24 ad=28.71 as=28.71 pd=205.2 ps=205.2 $ tail near 18 uA drives the latch nodes; 24 uA left it under 50 mV of headroom at ss_1v62_0C
XMP2 stage2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain stage load, 0.5 uA

* input pair
* The pair wells sit on the tail node. With them on vdd the body effect leaves the tail
* no headroom at 1.62 V, ss, 0 C. At about 18 uA the pair runs at 0.6 times the current
* density of a 160 um pair at 24 uA, which lowers its Vsg by about 15 mV and leaves the
* tail source about 68 mV over its Vdsat at ss_1v62_0C. A wider pair couples more of
* the latch's swing back into out_sh through its gate-drain overlap and lengthens the
* peaking time at ss_1v62_70C_rchigh (1.29 us here, 1.30 us at W=240).
XM1 left inp tail tail sky130_fd_pr__pfet_01v8 W=200 L=0.7 nf=20 ad=30.81 as=30.81 pd=218.6 ps=218.6 $ 140 um2 for 0.78 mV falling-trip sigma, weak inversion
XM2 right inn tail tail sky130_fd_pr__pfet_01v8 W=200 L=0.7 nf=20 ad=30.81 as=30.81 pd=218.6 ps=218.6 $ 140 um2 for 0.78 mV falling-trip sigma, weak inversion

* diode and cross-coupled loads
* The latch flips when the holding device's drain rises to the turn-on of the other
* side. A holding device with a Vdsat near the nfet threshold is then barely
* saturated, carries a few percent less than its ratio, and the hysteresis falls at
* the fast corners, so the loads keep Vdsat near 0.25 V. The load mismatch sets the
* spread of the hysteresis, so each load has 32 um2. W/L = 2 at 1.5 times the former
* tail current shortens the time the latch takes to flip at a given overdrive.
XM3 left left vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 for matching
XM4 right right vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 for matching
XM5 left right vss vss sky130_fd_pr__nfet_01v8 W=8.576 L=4 nf=1 ad=2.487 as=2.487 pd=17.73 ps=17.73 $ ratio 1.072 sets hysteresis
XM6 right left vss vss sky130_fd_pr__nfet_01v8 W=8.576 L=4 nf=1 ad=2.487 as=2.487 pd=17.73 ps=17.73 $ ratio 1.072 sets hysteresis

* gain stage
XM7 stage2 right vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the load's W/L, still six times XMP2

* Without ibias_cmp the latch and XMP2 carry only leakage, and XM7 then pulls stage2
* down within a second and raises hit. This stack holds stage2 at vdd with no bias.
* Its 0.1 to 0.3 uA adds to XMP2 and is small beside the 3 uA that XM7 sinks once
* the latch has flipped, so the trip points and the delay do not move.
XMU1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 1 of 4
XMU2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 2 of 4
XMU3 pull3 vss pull2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 3 of 4
XMU4 stage2 vss pull3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 4 of 4

* output inverter
XM8 hit stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 limits crowbar
XM9 hit stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 limits crowbar

* held hysteresis after a fall
* While hit is high, hold sits on a diode copy of pbias. Once hit falls, the
* diode and the sink let go and a few nA ramp hold up towards vdd, so XMG turns
* off along its subthreshold slope and its current into left decays roughly
* exponentially. That current raises the rising trip only, because XMW conducts
* only while hit is low.
XMH1 sink ibias_cmp vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMB1, 0.5 uA while hit is high
XMH2 hold hit sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink on only while hit is high
XMD diode hold vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMP0, so hold matches pbias while hit is high
XMDS hold stage2 diode vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the diode only while hit is high
XMR hold pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long-L copy of XMP0, a few nA of recharge
XCH hold vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ with XMR sets the decay time; on vdd so that XMG follows the supply
XMG inject hold vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times XMD, about 1.6 uA at the fall
XMW left hit inject vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts only while hit is low, so the falling trip is untouched

* wire load estimate
CW1 left vss 5f
* wire load estimate
CW2 right vss 5f
* wire load estimate
CW3 stage2 vss 3f

.ends comparator
