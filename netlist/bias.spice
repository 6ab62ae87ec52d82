* Constant-gm reference and the DAC, cascode and common-mode bias lines
.subckt bias vbn vcasc vcm vdd vss

* Beta multiplier
* 12 uA per branch at tt. rref is 6208 ohm at tt_27C_1v80.
xmp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; short L for low Vth and a light pgate, wide for low Vsg at ss_n40C_1v62
xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmp1
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same L and current density as a DAC unit
xmn2 pgate ngate rref vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K=4 against xmn1
xrref rref vss vss sky130_fd_pr__res_high_po w=1.41 l=25.75 ; sets gm of xmn1 and so the reference current

* Start-up
* The weak pull-up holds kick high while the reference is off. Once the PMOS
* mirror conducts, ngate rises and xmkn pulls kick low, which turns xmstart off.
xmkp kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and narrow, 0.8 to 2.2 uA across corners
xmkn kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirrors 12 uA, several times xmkp once the reference runs
xmstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start-up device, pulls pgate down until kick falls

* DAC unit replica
* The replica unit takes its gate from the cascode drain and sits at the
* same drain voltage as a DAC unit under the output cascode.
xmpb vbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 x 12 uA = one DAC unit current
xmcb vbn vcasc unitd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one output cascode finger
xmub unitd vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; one DAC unit

* Cascode gate
* vcasc is one cascode finger Vgs above a resistor drop, and the DAC unit
* drain sits near that drop. The drop follows the unit Vdsat across corners.
xmpc vcasc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one DAC unit current
xmcc vcasc vcasc cascs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one output cascode finger
xrcasc cascs vss vss sky130_fd_pr__res_high_po w=1.41 l=22.5 ; DAC drain level

* Lower-pair gate
* One finger Vgs on top of a resistor drop for the tail. The drop rises with
* the reference current, as the cascode and DAC unit headroom does.
xmpm vcm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one DAC unit current
xmlm vcm vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one lower-pair finger
xrtail tail vss vss sky130_fd_pr__res_high_po w=1.41 l=40 ; tail level

* Decoupling
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12 mult=12 ; about 22 pF, the lower-pair gates are RF grounded through this line
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2 ; about 3.6 pF beside the DAC gates
xcvcasc vcasc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2 ; about 3.6 pF

* Wire-load estimates
cwpgate pgate vss 5f
cwngate ngate vss 3f
cwkick kick vss 2f
cwvbn vbn vss 8f
cwvcasc vcasc vss 8f
cwvcm vcm vss 8f
.ends bias
