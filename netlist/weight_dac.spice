* weight_dac: 6-bit binary NMOS current DAC for one Gilbert-cell tail

.subckt weight_dac mag5 mag4 mag3 mag2 mag1 mag0 out vbn vdd vss

* unit current sources
* W=32 L=1 keeps vdsat near 0.11 V at tt and 0.16 V at ss_85C with the bias 1.7x high, which
* leaves headroom for the output cascode under a 0.4 V tail. Unit sigma(I)/I is about 1 %.
xunit5 out gate5 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 m=32 mult=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
xunit4 out gate4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 m=16 mult=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xunit3 out gate3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 m=8 mult=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xunit2 out gate2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xunit1 out gate1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xunit0 out gate0 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 m=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* gate switches, bit 5
* Every bit uses the same small switches. The MSB gate line (about 6 pF) charges from vbn,
* which sags and recovers through the 200 kohm bias filter in about 3 us, so a 0 to 63 step
* settles in up to 25 us. That is fine because the weights only change between calibration steps.
* Inverter 1/0.5 um, pass gate 1/1 um, pull-down 1 um. Gate leakage is the only DC load, so
* none of them needs more width.
xinv5p mag5_b mag5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv5n mag5_b mag5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass5n gate5 mag5 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass5p gate5 mag5_b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5 gate5 mag5_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate switches, bit 4
xinv4p mag4_b mag4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4n mag4_b mag4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass4n gate4 mag4 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass4p gate4 mag4_b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 gate4 mag4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate switches, bit 3
xinv3p mag3_b mag3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3n mag3_b mag3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass3n gate3 mag3 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass3p gate3 mag3_b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 gate3 mag3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate switches, bit 2
xinv2p mag2_b mag2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n mag2_b mag2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass2n gate2 mag2 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass2p gate2 mag2_b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 gate2 mag2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate switches, bit 1
xinv1p mag1_b mag1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n mag1_b mag1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass1n gate1 mag1 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1p gate1 mag1_b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 gate1 mag1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate switches, bit 0
xinv0p mag0_b mag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n mag0_b mag0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass0n gate0 mag0 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass0p gate0 mag0_b vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff0 gate0 mag0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates
cwire_out out vss 8f
cwire_vbn vbn vss 5f
cwire_gate5 gate5 vss 5f
cwire_gate4 gate4 vss 4f
cwire_gate3 gate3 vss 3f
cwire_gate2 gate2 vss 2f
cwire_gate1 gate1 vss 2f
cwire_gate0 gate0 vss 2f

.ends weight_dac
