* iq_split: single-section RC-CR network, both arms returned to vcm
.subckt iq_split att i q vcm

* I arm, R in series and C to vcm
* The MIM is the arm capacitance less the lower-pair gate, which the arm absorbs.
XRI att i sky130_fd_pr__res_generic_po w=4 l=8.3
XCI i vcm sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Q arm, C in series and R to vcm
XCQ att q sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRQ q vcm sky130_fd_pr__res_generic_po w=4 l=8.3
.ends iq_split
