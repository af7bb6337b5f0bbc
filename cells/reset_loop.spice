* Active reset: weak-inversion transconductor from pre_out to in

.subckt reset_loop vdd vss in sense vref irst

* irst sink, 12 units in parallel
XMD1  irst irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 parallel units set the 1:144 ratio
XMD2  irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3  irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4  irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5  irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6  irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7  irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8  irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9  irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 irst  irst  vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divided copy, 12 units in series
XMS1  ns1  irst vss  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series stack, 1/12 of a unit
XMS2  ns2  irst ns1  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3  ns3  irst ns2  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4  ns4  irst ns3  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5  ns5  irst ns4  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6  ns6  irst ns5  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7  ns7  irst ns6  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8  ns8  irst ns7  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9  ns9  irst ns8  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 ns10 irst ns9  vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS11 ns11 irst ns10 vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS12 ptail_g irst ns11 vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail mirror, 1:1 at a few pA
XMP1 ptail_g ptail_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low leakage
XMP2 tail    ptail_g vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
XM1 m1 sense tail vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, so the tail node is fast at pA
XM2 in vref  tail vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror; its output drain is the reset device on in
XM3 m1 m1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small area for a fast mirror, W/L low keeps Vds hot
XM4 in m1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small drain, little leakage on in

.ends reset_loop
