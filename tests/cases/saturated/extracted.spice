* core
.subckt core vdd vss in out
X0 xamp_mid in vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=0.35
X1 vdd in xamp_mid vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=0.35
X2 out xamp_bias xamp_mid vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=0.35
X3 xamp_mid xamp_bias out vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=0.35
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=20 l=0.35
X5 out out vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=4
X6 in out sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
C0 in vss 1.2f
.ends core
