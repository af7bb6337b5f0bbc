* comparator with hysteresis, rising trip on inp

.subckt comparator vdd vss inp inn hit ibias_cmp

* bias
XMB0 ibias_cmp ibias_cmp vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pin diode, 2 uA
XMB1 pbias ibias_cmp vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA to pmos diode
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference, 0.5 uA
XMP1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=1 nf=16 ad=23.2 as=23.2 pd=165.8 ps=165.8 $ tail near 12 uA, drives the latch nodes
XMP2 stage2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain stage load, 0.5 uA

* input pair
* The pair wells sit on the tail node. With them on vdd the body effect leaves the tail
* no headroom at 1.62 V, ss, 0 C.
XM1 left inp tail tail sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ 40 um2, weak inversion
XM2 right inn tail tail sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ 40 um2, weak inversion

* diode and cross-coupled loads
* The latch flips when the holding device's drain rises to the turn-on of the other
* side. A holding device with a Vdsat near the nfet threshold is then barely
* saturated, carries a few percent less than its ratio, and the hysteresis falls by a
* quarter at ff and 70 C, so W/L = 1 keeps Vdsat near 0.25 V. The load mismatch sets
* the spread of the hysteresis, so each load has 32 um2, and the tail current is
* four times larger to keep the latch as fast as with 8 um2.
XM3 left left vss vss sky130_fd_pr__nfet_01v8 W=5.66 L=5.66 nf=1 ad=1.641 as=1.641 pd=11.9 ps=11.9 $ 32 um2 for matching
XM4 right right vss vss sky130_fd_pr__nfet_01v8 W=5.66 L=5.66 nf=1 ad=1.641 as=1.641 pd=11.9 ps=11.9 $ 32 um2 for matching
XM5 left right vss vss sky130_fd_pr__nfet_01v8 W=6.141 L=5.66 nf=1 ad=1.781 as=1.781 pd=12.86 ps=12.86 $ ratio 1.085 sets hysteresis
XM6 right left vss vss sky130_fd_pr__nfet_01v8 W=6.141 L=5.66 nf=1 ad=1.781 as=1.781 pd=12.86 ps=12.86 $ ratio 1.085 sets hysteresis

* gain stage
XM7 stage2 right vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the load's W/L, still three times XMP2

* output inverter
XM8 hit stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 limits crowbar
XM9 hit stage2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ L=0.5 limits crowbar

* wire load estimate
CW1 left vss 5f
* wire load estimate
CW2 right vss 5f
* wire load estimate
CW3 stage2 vss 3f

.ends comparator
