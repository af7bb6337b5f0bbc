* CR-RC shaper: R_i-Cs2 input, Cf2 with Gf feedback, slow baseline holder
.subckt shaper vdd vss pre_out out fb hold_sense vref_sh ibias_sh

* bias
XMB0 ibias_sh ibias_sh vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ pin diode, ten unit fingers
XMB1 vbp ibias_sh vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 0.2 uA, large for low 1/f
XMB2 vcp ibias_sh vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one unit, 0.2 uA
XMB3 bh ibias_sh bh1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stack of three, about 5 nA
XMB4 bh1 ibias_sh bh2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB5 bh2 ibias_sh vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 vbpc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit finger
XMP1C vbp vcp vbpc vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copies the load's Vds
XMP2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low W/L sets Vcp
XMP3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit finger
XMN3 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ high Vgs, casn near 0.14 V

* Filter the load gate line to about 40 kHz, because the load copies the
* reference noise 23 times straight into out_sh.
XRF vbp vbpf vss sky130_fd_pr__res_high_po W=0.35 L=1000
XCG vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gate cap, about 3.4 pF

* holder tail reference
XMP4 bh bh vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ wide, low Vsg

* amplifier
XM1 casn sum vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ weak inversion, gm 87 uS
XM2 out vcn casn vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ cascode
XM3 out vcp casp vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ cascode
XM4 casp vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=92 L=2 nf=23 ad=13.92 as=13.92 pd=103 ps=103  $ 23 unit fingers, 3.9 uA

* input branch
* Cs2 is twelve units in parallel with a series pair, 12.5 units against the one
* of Cf2, so the ratio and tau_i/tau_d hold at every corner, and the cell's size
* sets the peaking time. The cell is large so that its plate edge adds little to
* the capacitor corners. The pair's middle node has no DC path, which the decks
* cover with rshunt as for the core's Cf string.
* tau_i is about 1.2 tau_d, which takes the CR-RC peak factor down by about 9%, so
* the gain with ratio 12.5 stays centred over the corners.
* R_i is small, so the preamplifier's output resistance in series with it
* (about 68 kOhm, which follows neither passive corner) is near a quarter of
* tau_i and narrows the peaking time's spread.
* The unit is sized with the comparator and the allowance for its trim and wiring
* on out_sh in place, so that both ends of the peaking window keep about 4% over
* the corners. The amplifier's own pole on out_sh (2 pF of sampling load) does
* not scale with the unit, so the peaking moves by about three quarters of the
* unit's change in capacitance.
XRI pre_out mid vss sky130_fd_pr__res_high_po W=0.35 L=243
XCS1 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525 $ unit of 188 fF, centres the peaking with the comparator on out_sh
XCS2 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS3 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS4 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS5 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS6 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS7 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS8 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS9 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS10 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS11 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS12 mid sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525
XCS13 mid half sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525 $ series pair, the half unit of 12.5
XCS14 half sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525

* feedback capacitor
XCF1 fb sum sky130_fd_pr__cap_mim_m3_1 W=9.525 L=9.525 $ one unit

* Gf transconductor
* A degenerated PMOS pair sees (out_sh - vref_sh)/3.8 from a divider that draws
* no standing current, and its branch currents come out 3:1, with about 270 nA
* per output branch at rest and its poles above 1 MHz. The peak for 20000 e is
* within 3% of linear, except at ss, 1.62 V, 0 C (6 to 7% low). There XG1 needs
* about 0.97 V of Vsg, which leaves XGT1 155 mV at rest, and the tap's rise of
* 160 mV takes it below its Vdsat.
* XRS takes most of the pair's input (gm*R_S near 7), so tau_d mostly
* follows the resistor corner as tau_i does.
* A plain 4 MOhm poly resistor would be linear too, but its own capacitance
* would load tau_d.
XRT fb tap vss sky130_fd_pr__res_high_po W=0.35 L=736
XRB tap vref_sh vss sky130_fd_pr__res_high_po W=0.35 L=264
XGT1 sa vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ four unit fingers, 0.8 uA
XGT2 sb vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRS sa sb vss sky130_fd_pr__res_high_po W=0.35 L=488 $ sets tau_d with R_i, gain centred over the corners
XG1 da tap sa vdd sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ weak inversion, wide for a low Vsg and tail room
XG2 db vref_sh sb vdd sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XG3 da da gs3 vss sky130_fd_pr__nfet_01v8 W=6 L=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32  $ 3:1 down
XG4 sum da gs4 vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XG5 db db gs5 vss sky130_fd_pr__nfet_01v8 W=6 L=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
XG6 mirp db gs6 vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XG7 mirp mirp gs7 vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XG8 sum mirp gs8 vdd sky130_fd_pr__pfet_01v8 W=2.6 L=4 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36  $ heavy on purpose, see XTR

* Every mirror device is degenerated to gm*R near 2. Their current noise reaches
* out_sh through 1/Gf from 100 Hz up to the tau_d corner, 1/f included.
XRG3 gs3 vss vss sky130_fd_pr__res_high_po W=0.35 L=167
XRG4 gs4 vss vss sky130_fd_pr__res_high_po W=0.35 L=500
XRG5 gs5 vss vss sky130_fd_pr__res_high_po W=0.35 L=167
XRG6 gs6 vss vss sky130_fd_pr__res_high_po W=0.35 L=500
XRG7 vdd gs7 vss sky130_fd_pr__res_high_po W=0.35 L=500
XRG8 vdd gs8 vss sky130_fd_pr__res_high_po W=0.35 L=385

* baseline holder
XHT1 hs bh ht1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stack of eight, about 14 pA
XHT2 ht1 bh ht2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHT3 ht2 bh ht3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHT4 ht3 bh ht4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHT5 ht4 bh ht5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHT6 ht5 bh ht6 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHT7 ht6 bh ht7 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHT8 ht7 bh vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH1 hd vref_sh hs vdd sky130_fd_pr__pfet_01v8 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 50 um2 a side, offset
XH2 hold hold_sense hs vdd sky130_fd_pr__pfet_01v8 W=10 L=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH3 hd hd vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 50 um2, long for Vgs
XH4 hold hd vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCH hold vss sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 $ to vss, so hit stays low at power-up and vdd steps stay off sum
* XG8 sources about 54 nA more than XG4 sinks, so the trim only ever sinks and
* covers the Gf mirror offset of either sign. Holder tau is about 5 ms.
XTR sum hold vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ trim sink, near 54 nA, wide so that hold rests near 0.4 V

* wire load estimate
csum sum vss 10f
* wire load estimate
cout out vss 20f
.ends shaper
