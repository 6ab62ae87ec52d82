* iq_split: single-section RC-CR network, both arms returned to vcm
.subckt iq_split att i q vcm

* I arm, R in series and C to vcm
* 100 ohm and about 600 fF, with the I lower-pair gate adding some 150 fF to the 420 fF MIM.
* omega RC sits a little under 1 at tt, because the high-resistance, high-capacitance corner
* pushes it about 10 % up and the I axis is then the weaker one. A low R keeps the
* arm's noise near 20 pA/rtHz.
XRI att i sky130_fd_pr__res_generic_po w=4 l=8.3
XCI i vcm sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* Q arm, C in series and R to vcm
* 650 fF and 100 ohm. The Q gate load sits across the resistor and turns the arm by about
* 15 degrees, which the calibration map absorbs.
XCQ att q sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRQ q vcm sky130_fd_pr__res_generic_po w=4 l=8.3
.ends iq_split
