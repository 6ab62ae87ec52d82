* vm_core: two Gilbert cells, their sign drivers and the DAC output cascodes
.subckt vm_core i q vcm i_sign q_sign i_dac q_dac vcasc outp outn vdd vss

* I cell lower pair
* lvt, 32 x 6 um: 1.5 mA per device in moderate inversion, about 26 mS
XMIP i_dp i i_tail vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 nf=32 ad=55.7 as=55.7 pd=220 ps=220
XMIN i_dn vcm i_tail vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 nf=32 ad=55.7 as=55.7 pd=220 ps=220

* I cell upper quad
* lvt, 20 x 6 um: Vgs under 0.8 V at the hot slow corner, little output capacitance
XQI1 outp i_pos i_dp vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=20 ad=34.8 as=34.8 pd=140 ps=140
XQI2 outn i_neg i_dp vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=20 ad=34.8 as=34.8 pd=140 ps=140
XQI3 outn i_pos i_dn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=20 ad=34.8 as=34.8 pd=140 ps=140
XQI4 outp i_neg i_dn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=20 ad=34.8 as=34.8 pd=140 ps=140

* I cell cascode
* one 4 um finger per DAC unit, so the bias replica is a single finger
XMCI i_tail vcasc i_dac vss sky130_fd_pr__nfet_01v8 w=252 l=0.15 nf=63 ad=73.1 as=73.1 pd=300 ps=300

* Q cell lower pair
XMQP q_dp q q_tail vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 nf=32 ad=55.7 as=55.7 pd=220 ps=220
XMQN q_dn vcm q_tail vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 nf=32 ad=55.7 as=55.7 pd=220 ps=220

* Q cell upper quad
XQQ1 outp q_pos q_dp vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=20 ad=34.8 as=34.8 pd=140 ps=140
XQQ2 outn q_neg q_dp vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=20 ad=34.8 as=34.8 pd=140 ps=140
XQQ3 outn q_pos q_dn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=20 ad=34.8 as=34.8 pd=140 ps=140
XQQ4 outp q_neg q_dn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=20 ad=34.8 as=34.8 pd=140 ps=140

* Q cell cascode
XMCQ q_tail vcasc q_dac vss sky130_fd_pr__nfet_01v8 w=252 l=0.15 nf=63 ad=73.1 as=73.1 pd=300 ps=300

* I sign driver
* A low sign pin raises i_pos, which steers i_dp to outp. Two small inverters make both
* phases, then 8/4 um stages drive the quad gates through the gate resistors below.
XDI1N i_sign_b i_sign vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDI1P i_sign_b i_sign vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDI2N i_sign_d i_sign_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDI2P i_sign_d i_sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDI3N i_pos_drive i_sign_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDI3P i_pos_drive i_sign_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XDI4N i_neg_drive i_sign_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDI4P i_neg_drive i_sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Q sign driver
XDQ1N q_sign_b q_sign vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDQ1P q_sign_b q_sign vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDQ2N q_sign_d q_sign_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDQ2P q_sign_d q_sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDQ3N q_pos_drive q_sign_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDQ3P q_pos_drive q_sign_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XDQ4N q_neg_drive q_sign_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDQ4P q_neg_drive q_sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* quad gate resistors
* About 100 kohm between each driver and its quad gates. Through the quads' gate-to-drain
* capacitance a driver of low resistance gives the outputs a negative common-mode conductance
* below about 1.3 GHz, because the conducting quads' sources follow their gates.
XRIP i_pos_drive i_pos vss sky130_fd_pr__res_high_po_0p35 l=106.35
XRIN i_neg_drive i_neg vss sky130_fd_pr__res_high_po_0p35 l=106.35
XRQP q_pos_drive q_pos vss sky130_fd_pr__res_high_po_0p35 l=106.35
XRQN q_neg_drive q_neg vss sky130_fd_pr__res_high_po_0p35 l=106.35

* output common-mode damping
* The quads' drain-to-source capacitance makes a Colpitts divider with the lower-pair drains,
* so the outputs' common mode needs loss of its own. The node between the caps stays still in
* differential mode, where the LNA sees only 25 fF across its pins.
XCMP outp cm_damp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCMN outn cm_damp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRCM cm_damp vss sky130_fd_pr__res_generic_po w=1 l=6

* quad gate decoupling
* 0.5 pF is about 130 ohm at 2.44 GHz. The driver alone would let the on-quad gates follow
* the RF on their sources through Cgs.
XCIP i_pos vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCIN i_neg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCQP q_pos vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCQN q_neg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends vm_core
