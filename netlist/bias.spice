* Constant-gm reference and the DAC, cascode and common-mode bias lines
.subckt bias vbn vcasc vcm vdd vss

* DC starting point
* ngspice in HSPICE mode solves every operating point from the start. Without these
* guesses the reference needs gmin stepping, about 160 iterations instead of 10.
.nodeset v(pgate)={vdd-1.15} v(ngate)=0.74 v(vbnr)=0.675 v(vbn)=0.675

* Beta multiplier
* 13 uA per branch at tt. rref is 6050 ohm at tt_27C_1v80. Gate poly drifts
* up faster with temperature than res_high_po, which trims the hot corners.
xmp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; L=1 keeps the mirror ratios at 1.98 V, wide for low Vsg at ss_n40C_1v62
xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xmp1
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same L and current density as a DAC unit
xmn2 pgate ngate rref vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K=4 against xmn1
xrref rref vss sky130_fd_pr__res_generic_po w=2 l=244 ; sets gm of xmn1 and so the reference current

* Start-up
* The weak pull-up holds kick high while the reference is off. Once the PMOS
* mirror conducts, ngate rises and xmkn pulls kick low, which turns xmstart off.
xmkp kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and narrow, 0.8 to 2.2 uA across corners
xmkn kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirrors 13 uA, several times xmkp once the reference runs
xmstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start-up device, pulls pgate down until kick falls

* Filter bypass timer
* kick holds the timer low while the reference is off. A small copy of the
* reference current then charges it, and the filter resistors are shorted
* until it crosses the inverter threshold, about 10 us later at tt.
xmtr timer kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset, discharges the timer in tens of ns
xmtc timer pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.15 uA, long enough to outlast a 10 us supply ramp
xctm timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.9 pF
xmi1p bypass timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so the slow input draws little crossover current
xmi1n bypass timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmi1p
xmi2p bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sharpens the edge for the switches
xmi2n bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmi2p

* DAC unit replica
* The replica unit takes its gate from the cascode drain and sits at the
* same drain voltage as a DAC unit under the output cascode.
xmpb vbnr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 3.5 core branches, one DAC unit of 42 uA at tt. Less gm for noise, the attenuator gives more gate signal for range
xmcb vbnr vcascr unitd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one output cascode finger
xmub unitd vbnr vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; one DAC unit

* Cascode gate
* vcasc is one cascode finger Vgs above a resistor drop, and the DAC unit
* drain sits near that drop. The drop follows the unit Vdsat across corners.
xmpc vcascr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; one DAC unit current
xmcc vcascr vcascr cascs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one output cascode finger
xrcasc cascs vss vss sky130_fd_pr__res_high_po w=1.41 l=22.5 ; DAC drain level

* DAC and cascode line filters
* The reference noise reaches every DAC tail with a gain of 252, so vbn and
* vcasc are low-pass filtered. The switches short the resistors while the
* timer runs, to settle the lines in well under a microsecond.
xrfbn vbnr vbn vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm, about 30 kHz with the DAC gates at full scale
xrfcasc vcascr vcasc vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm, about 150 kHz
xsbnn vbnr bypass vbn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low Vt and wide, the body effect leaves little drive at ss_n40C_1v62
xsbnp vbnr bypass_b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xsbnn, and cancels most of its charge at release
xscn vcascr bypass vcasc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xsbnn
xscp vcascr bypass_b vcasc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xsbnp

* Lower-pair gate
* One finger Vgs on top of a resistor drop for the tail. The drop rises with
* the reference current, as the cascode and DAC unit headroom does.
xmpm vcm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 m=12 mult=12 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; three DAC unit currents, so vcm settles in under a microsecond
xmlm vcm vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; three lower-pair fingers
xrtail tail vss vss sky130_fd_pr__res_high_po w=4.23 l=40 ; tail level, three times the width for three times the current

* Decoupling
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12 mult=12 ; about 22 pF, the lower-pair gates are RF grounded through this line
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2 ; about 3.6 pF beside the DAC gates
xcvcasc vcasc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2 ; about 3.6 pF

* Wire-load estimates
cwpgate pgate vss 5f
cwngate ngate vss 3f
cwkick kick vss 2f
cwtimer timer vss 2f
cwbypass bypass vss 2f
cwbypass_b bypass_b vss 2f
cwvbnr vbnr vss 5f
cwvcascr vcascr vss 5f
cwvbn vbn vss 8f
cwvcasc vcasc vss 8f
cwvcm vcm vss 8f
.ends bias
