* Beta-multiplier reference with power-down, and the DAC, cascode and common-mode bias lines
.subckt bias en vbn_i vbn_q vcasc vcm vdd vss

* DC starting point
* ngspice in HSPICE mode solves every operating point from the start. Without these
* guesses the reference needs gmin stepping, about 160 iterations instead of 10.
.nodeset v(pgate)={vdd-1.2} v(ngate)=0.74 v(vbnr)=0.69 v(vbn_i)=0.69 v(vbn_q)=0.69

* Enable
xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Beta multiplier
* 12 uA per branch at tt. The loop resistor is 2.7 kohm of poly in series with xmref, an
* lvt device in triode with its gate on ngate: 3.1 kohm at tt_27C_1v80, 2.2 kohm at -40 C
* and up to 4.2 kohm at 85 C. Its channel follows the mobility, so the current falls less
* from hot to cold than a constant-gm loop's, and the lower pairs keep their overdrive at
* -40 C, where they compressed most. The triode also makes the loop slower to settle and
* more sensitive to offsets, hence the long PMOS pair. The output mirrors stay at L=1,
* because four times their gate area on pgate slowed the ready time, so each mirrors about
* 1.3 times its width ratio to xmp2.
xmp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; L=2, the mirrors' mismatch set most of the tail's spread at L=1
xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matches xmp1
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 16 um2, its flicker sets the noise beside the carrier below 10 kHz
xmn2 pgate ngate rref vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; K=4 against xmn1
xrref rref rmos sky130_fd_pr__res_generic_po w=2 l=110 ; with xmref, sets the reference current
xmref rmos ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; triode, 20 um2 to keep its Vt mismatch small

* Power-down of the reference
xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; every PMOS source off
xoffn ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up
* The weak pull-up holds kick high while the reference is off. Once the PMOS
* mirror conducts, ngate rises and xmkn pulls kick low, which turns xmstart off.
* With en low the pull-up is cut and kick is held low, so nothing fights the power-down.
xmke kicks en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gates the pull-up
xmkp kick vss kicks vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and narrow, 0.8 to 2.2 uA across corners
xmkd kick en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kick low while powered down
xmkn kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirrors 12 uA, several times xmkp once the reference runs
xmstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start-up device, pulls pgate down until kick falls

* Filter bypass timer
* kick or en_b holds the timer low while the reference is off. A small copy of the
* reference current then charges it, and the filter resistors are shorted
* until it crosses the inverter threshold, about 5 us later at tt.
xmtr timer kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset, discharges the timer in tens of ns
xmte timer en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset while powered down, when kick is held low
xmtc timer pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.15 uA, long enough to outlast a 10 us supply ramp
xctm timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.9 pF
xmi1p bypass timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so the slow input draws little crossover current
xmi1n bypass timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmi1p
xmi2p bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sharpens the edge for the switches
xmi2n bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmi2p

* DAC unit replica
* Twelve units, so that the replica charges both DAC lines in well under a microsecond
* while the timer shorts the filters. The replica unit takes its gate from the cascode
* drain and sits at the same drain voltage as a DAC unit under the output cascode.
xmpb vbnr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 m=48 mult=48 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; twelve DAC units, 660 uA at tt
xmcb vbnr vcascr unitd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twelve output cascode fingers
xmub unitd vbnr vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 m=12 mult=12 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; twelve DAC units

* Cascode gate
* vcasc is one cascode finger Vgs above a resistor drop, and the DAC unit
* drain sits near that drop. The drop follows the unit Vdsat across corners.
xmpc vcascr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 m=32 mult=32 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; eight DAC unit currents, to charge the cascode line
xmcc vcascr vcascr cascs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; eight output cascode fingers
xrcasc cascs vss vss sky130_fd_pr__res_high_po w=11.28 l=22.5 ; DAC drain level, eight times the width for eight times the current

* DAC line filters
* One line for each DAC, so a step on one axis cannot reach the other. The corner is
* near 700 Hz. The resistor's own noise at 10 kHz falls as 1/(C sqrt(R)), so the
* capacitor is sized for it and the resistor made as long as the corner allows.
xrfbi vbnr vbn_i vss sky130_fd_pr__res_high_po w=0.35 l=4000 ; about 4 Mohm
xrfbq vbnr vbn_q vss sky130_fd_pr__res_high_po w=0.35 l=4000 ; as xrfbi
xcvbi vbn_i vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 mult=22 ; about 40 pF beside 16 pF of DAC gates
xcvbq vbn_q vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 mult=22 ; as xcvbi
xgvbi vss vbn_i vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=133 mult=133 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gate capacitor
xgvbq vss vbn_q vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=133 mult=133 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as xgvbi

* Cascode line filter
* The units sit close to the edge of saturation, so the cascode gate reaches the tails
* through their output conductance, about 3 mS at full scale. The line gets the same
* filter as the DAC lines.
xrfcasc vcascr vcasc vss sky130_fd_pr__res_high_po w=0.35 l=4000 ; about 4 Mohm
xcvcasc vcasc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 mult=22 ; about 40 pF

* Filter bypass
* The switches short the resistors while the timer runs, to settle the lines in well
* under a microsecond.
xsbin vbnr bypass vbn_i vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; low Vt and wide, the body effect leaves little drive at ss_n40C_1v62
xsbip vbnr bypass_b vbn_i vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xsbin, and cancels most of its charge at release
xsbqn vbnr bypass vbn_q vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xsbin
xsbqp vbnr bypass_b vbn_q vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xsbip
xscn vcascr bypass vcasc vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xsbin
xscp vcascr bypass_b vcasc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xsbip

* Lower-pair gate
* One finger Vgs on top of a resistor drop for the tail. The drop rises with
* the reference current, as the cascode and DAC unit headroom does.
xmpm vcm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1 m=12 mult=12 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; three DAC unit currents, so vcm settles in under a microsecond
xmlm vcm vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; three lower-pair fingers
xrtail tail vss vss sky130_fd_pr__res_high_po w=4.23 l=42 ; tail level, three times the width for three times the current, 5 % long for the cascode's 50 mV at ss_85C_1v62
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12 mult=12 ; about 22 pF, the lower-pair gates are RF grounded through this line

* Line pull-downs
* Long and narrow: off, they leak far less than 1 nA into the 4 Mohm filters.
xpdbi vbn_i en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; empties 56 pF in about 0.5 us
xpdbq vbn_q en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xpdbi
xpdc vcasc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xpdbi
xpdm vcm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xpdbi

* Wire-load estimates
cwen en vss 2f
cwen_b en_b vss 5f
cwpgate pgate vss 5f
cwngate ngate vss 3f
cwkick kick vss 2f
cwtimer timer vss 2f
cwbypass bypass vss 2f
cwbypass_b bypass_b vss 2f
cwvbnr vbnr vss 5f
cwvcascr vcascr vss 5f
cwvbn_i vbn_i vss 8f
cwvbn_q vbn_q vss 8f
cwvcasc vcasc vss 8f
cwvcm vcm vss 8f
.ends bias
