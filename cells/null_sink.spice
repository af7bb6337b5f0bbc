* Dark-current nulling sink: 1:1 wide-swing cascoded NMOS mirror of inull onto in

.subckt null_sink vdd vss in inull

* reference stack, the lower gate taken from the top of the stack
XMC1 inull vcas  gd  vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, its gate from the bias branch
XMD1 gd    inull vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, fA off leakage

* cascode bias branch, a copy of inull into a narrow diode
XMD3 pb    inull vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMD1
XMP1 pb    pb    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the copy up to vcas
XMP2 vcas  pb    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 vcas  pb    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 vcas  pb    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 vcas  pb    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 vcas  vcas  nb1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight in series at 4 times the current, so the lower devices keep about 3.5 nUt
XMB2 nb1   vcas  nb2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 nb2   vcas  nb3 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 nb3   vcas  nb4 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 nb4   vcas  nb5 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 nb5   vcas  nb6 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7 nb6   vcas  nb7 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 nb7   vcas  vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line filters, a few kHz at 1 nA
XRF1 inull gdf vss sky130_fd_pr__res_high_po W=0.35 L=350 $ 330 kOhm isolates the output gate
XCF1 gdf vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ 0.46 pF, holds the gate quiet
XRF2 vcas gcf vss sky130_fd_pr__res_high_po W=0.35 L=350
XCF2 gcf vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* output stack on in
XMC2 in    gcf   x   vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the lower drain at the reference's Vds
XMD2 x     gdf   vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends null_sink
