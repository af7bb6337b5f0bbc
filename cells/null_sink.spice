* Dark-current nulling sink: 1:1 cascoded NMOS mirror of inull onto in

.subckt null_sink vdd vss in inull

* reference stack
XMC1 inull inull gd  vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode diode, sets the lower Vds
XMD1 gd    gd    vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, fA off leakage

* gate line filter, a few kHz at 1 nA
XRF1 gd gdf vss sky130_fd_pr__res_high_po W=0.35 L=350 $ 330 kOhm isolates the output gate
XCF1 gdf vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.46 pF, holds the gate quiet
XRF2 inull gcf vss sky130_fd_pr__res_high_po W=0.35 L=350
XCF2 gcf vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* output stack on in
XMC2 in    gcf   x   vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the lower drain at the diode's Vds
XMD2 x     gdf   vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends null_sink
