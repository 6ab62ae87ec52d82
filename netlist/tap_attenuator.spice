* tap_attenuator: DC block and poly divider from the TX tap
.subckt tap_attenuator tap att vcm vss

* DC block
* 3.2 pF, about 20 ohm at 2.44 GHz against a 280 ohm input
XCDC tap tap_dc sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* series leg
* 270 ohm, most of the input resistance. The input then stays above 270 ohm at the
* low-resistance corners too, so the tap costs a matched 50 ohm line under 0.8 dB.
XRS tap_dc att sky130_fd_pr__res_generic_po w=2 l=11.25

* shunt leg to vcm
* 70 ohm: with the RC-CR load it puts about 48 mV on the lower-pair gates at 0 dBm. The
* lower pairs set most of the output noise whatever the gate signal, so a larger signal
* buys range for less gm. Its RF return goes to vcm, so both gates of each pair move together.
XRP att vcm sky130_fd_pr__res_generic_po w=8 l=11.67

* wire-load estimates
CWDC tap_dc vss 10f
CWATT att vss 10f
.ends tap_attenuator
