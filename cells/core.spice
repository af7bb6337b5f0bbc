* Drawn core: preamplifier, reset loop, feedback and test capacitors
.include preamp.spice
.include reset_loop.spice

.subckt core vdd vdd_in vss in pre_amp pre_out rst_sense test vref ibias_pre irst aux cas

* The two filtered bias gates are nets of the core itself, labelled in its
* layout, so that the decks reach them by one name on both views.
xpre vdd_in vss in pre_amp ibias_pre aux cas load_gate shift_gate preamp
xrst vdd vss in rst_sense vref irst reset_loop

* Cf, five 100 fF units in series. The same unit builds Cs2 and Cf2 in the
* shaper, so only one plate's area and edge are left in the gain.
XCF1 cf1 in  sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ in on the bottom plate
XCF2 cf2 cf1 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCF3 cf3 cf2 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCF4 cf4 cf3 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCF5 cf4 pre_out sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ turned over, so only three inner nodes carry a bottom plate

* test capacitor
XCT test in sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 $ 20 fF, in on the bottom plate

.ends core
