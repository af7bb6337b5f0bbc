.subckt core vdd vss in out
xamp vdd vss in out amp
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
.ends core
.subckt amp vdd vss in out
XM1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=2 ad=1 as=1 pd=1 ps=1
XM2 out bias mid vdd sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=2 ad=1 as=1 pd=1 ps=1
XM3 out out vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=1 as=1 pd=1 ps=1
.ends amp
