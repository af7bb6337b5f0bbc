* charge-sensitive preamplifier, regulated PMOS cascode

.subckt preamp vdd_in vss in out ibias_pre aux cg load_gate shift_gate

* input branch
XM1 input_drain in vdd_in vdd_in sky130_fd_pr__pfet_01v8 W=400 L=0.35 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4 ; weak inversion, sized for 3 pF detector
XM2 out cg input_drain input_drain sky130_fd_pr__pfet_01v8 W=400 L=0.35 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4 ; own well at source, keeps cg above 0.3 V
XM3 out ibias_pre load_mid vss sky130_fd_pr__nfet_01v8 W=320 L=2 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 ; load cascode
XM4 load_mid load_gate load_source vss sky130_fd_pr__nfet_01v8 W=288 L=8 nf=72 ad=41.76 as=42.92 pd=308.9 ps=317.5 ; L=8 low 1/f, wide for Vdsat
XR4 load_source vss vss sky130_fd_pr__res_high_po W=2 L=6.8 ; degeneration, 0.2 V

* bias and load gate filter
XRC ibias_pre bias_gate vss sky130_fd_pr__res_high_po W=0.35 L=24 ; cascode gate lift
XMB bias_gate bias_gate bias_source vss sky130_fd_pr__nfet_01v8 W=16 L=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 1:18 reference
XRB bias_source vss vss sky130_fd_pr__res_high_po W=0.35 L=21.5 ; 18 times XR4
XRF bias_gate load_gate vss sky130_fd_pr__res_high_po W=0.35 L=4300 ; about 4 Mohm, corner near 1 kHz
XMC vss load_gate vss vss sky130_fd_pr__nfet_01v8 W=360 L=10 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391 ; about 30 pF

* level-shifted aux amplifier
XRR vdd_in ref_source vss sky130_fd_pr__res_high_po W=0.5 L=280 ; input drain 0.3 V below vdd_in
XMR shift_diode shift_diode ref_source ref_source sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 ; own well, matches XMA
XRX shift_diode vss vss sky130_fd_pr__res_high_po W=0.5 L=600 ; diode current, tracks vdd_in
XRS shift_diode shift_gate vss sky130_fd_pr__res_high_po W=0.35 L=1080 ; diode noise filter
XMS vdd_in shift_gate vdd_in vdd_in sky130_fd_pr__pfet_01v8 W=240 L=10 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 ; about 20 pF to vdd_in
XMA aux_mirror shift_gate input_drain input_drain sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 ; common-gate sense, shares the XM2 well
XMN1 aux_mirror aux_mirror aux_n1 vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, degenerated for low noise
XRN1 aux_n1 vss vss sky130_fd_pr__res_high_po W=0.35 L=96 ; 90 kohm
XMN2 aux aux_mirror aux_n2 vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, degenerated for low noise
XRN2 aux_n2 vss vss sky130_fd_pr__res_high_po W=0.35 L=96 ; 90 kohm
XCC aux vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; inner loop compensation, 0.5 pF
XRP vdd_in aux_source vss sky130_fd_pr__res_high_po W=0.5 L=280 ; replica of XRR
XMP aux shift_gate aux_source aux_source sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 ; own well, replica of XMR

.ends preamp
