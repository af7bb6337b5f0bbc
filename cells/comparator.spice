* comparator with hysteresis, rising trip on inp

.subckt comparator vdd vss inp inn hit ibias_cmp

* bias
XMB0 ibias_cmp ibias_cmp vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pin diode, 2 uA
XMB1 pbias ibias_cmp vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA to pmos diode
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference, 0.5 uA
XMP1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ tail near 3 uA, wide for headroom
XMP2 stage2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain stage load, 0.5 uA

* input pair
* The pair wells sit on the tail node. With them on vdd the body effect leaves the tail
* no headroom at 1.62 V, ss, 0 C.
XM1 left inp tail tail sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ 40 um2, weak inversion
XM2 right inn tail tail sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ 40 um2, weak inversion

* diode and cross-coupled loads
* About 3% of the 1.085 ratio is lost to the output conductance of the holding device,
* so the static hysteresis is near 5 mV rather than the ideal 9 mV.
XM3 left left vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/Id near 5 for matching
XM4 right right vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/Id near 5 for matching
XM5 left right vss vss sky130_fd_pr__nfet_01v8 W=1.085 L=8 nf=1 ad=0.3147 as=0.3147 pd=2.75 ps=2.75 $ ratio 1.085 sets hysteresis
XM6 right left vss vss sky130_fd_pr__nfet_01v8 W=1.085 L=8 nf=1 ad=0.3147 as=0.3147 pd=2.75 ps=2.75 $ ratio 1.085 sets hysteresis

* gain stage
XM7 stage2 right vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the W/L of the load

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
