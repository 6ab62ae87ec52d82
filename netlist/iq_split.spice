* iq_split: single-section RC-CR network, both arms returned to vcm
.subckt iq_split att i q vcm

* I arm, R in series and C to vcm
* 100 ohm and about 730 fF, with the I lower-pair gate adding some 150 fF to the 580 fF MIM.
* omega RC is about 1.1 at tt. Fast passives lower it by a fifth and raise the I gate swing,
* so the arm sits above 1, where that swing is smaller, to hold the I pair's compression at
* -40 C. A low R keeps the arm's noise near 20 pA/rtHz.
XRI att i sky130_fd_pr__res_generic_po w=4 l=8.3
XCI i vcm sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; up from 14.5 um for less I swing at the fast-passive cold corner

* Q arm, C in series and R to vcm
* 650 fF and 100 ohm. The Q gate load sits across the resistor and turns the arm by about
* 15 degrees, which the calibration map absorbs.
XCQ att q sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRQ q vcm sky130_fd_pr__res_generic_po w=4 l=8.3
.ends iq_split
