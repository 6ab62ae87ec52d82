* tap_attenuator: DC block and poly divider from the TX tap
.subckt tap_attenuator tap att vcm vss

* DC block, 3.2 pF is about 20 ohm at 2.44 GHz
XCDC tap tap_dc sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* series leg, sets most of the 270 ohm input
XRS tap_dc att sky130_fd_pr__res_generic_po w=2 l=10.4

* shunt leg to vcm, so its RF return moves both lower-pair gates together
XRP att vcm sky130_fd_pr__res_generic_po w=8 l=7.5

* wire-load estimates
CWDC tap_dc vss 10f
CWATT att vss 10f
.ends tap_attenuator
