* A small cell that keeps every rule
.subckt clean vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ continuation carries the junctions
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 a y vss sky130_fd_pr__res_high_po W=0.35 L=10
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* wire load estimates
cw y vss 5f
.ends clean

.subckt top vdd vss a y
x1 vdd vss a y clean
.ends top
