* weight_dac: 6-bit binary NMOS current DAC for one Gilbert-cell tail, current steered

.subckt weight_dac mag5 mag4 mag3 mag2 mag1 mag0 fine out vbn vcasc vcm vdd vss

* Every unit stays on with its gate on this DAC's own filtered vbn line, and a code only
* steers the current between out and the dump. A code change therefore never moves a unit
* gate or draws charge from the line. Each 32/1 um unit is four 8/1 um quarters: quarter a
* follows its bit, the three quarters b follow it only while fine is low.

* fine inverter
xfinep fine_b fine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfinen fine_b fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump path
* A replica of the path to the tail: the output cascode, then both lower-pair devices of
* a cell in parallel with their gates on vcm. The two paths carry complementary currents,
* so a unit's drain moves little when it is steered across, and their gate charges on
* vcasc and vcm change in opposite directions at a code step. Without the pair replica
* the cascode's drain sits at vdd, and drain-induced barrier lowering raised the dump
* node 60 mV above i_dac at full scale.
xcdump dumpc vcasc dump vss sky130_fd_pr__nfet_01v8 w=252 l=0.15 nf=63 ad=73.1 as=73.1 pd=300 ps=300 ; matches the output cascode
xpdump vdd vcm dumpc vss sky130_fd_pr__nfet_01v8_lvt w=384 l=0.15 nf=64 ad=111.4 as=111.4 pd=440 ps=440 ; both lower-pair devices of a cell


* bit 5
xua5 da5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=32 mult=32 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter unit: vdsat near 0.11 V at tt, sigma(I)/I about 2 % per quarter
xub5 db5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=96 mult=96 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; three quarters
xsao5 out ona5 da5 vss sky130_fd_pr__nfet_01v8_lvt w=38.4 l=0.15 ad=11.14 as=11.14 pd=77.38 ps=77.38 ; 1.2 um per quarter, about 15 mV drop at ss_85C_1v62 against the 20 mV left under the cascode
xsad5 dump offa5 da5 vss sky130_fd_pr__nfet_01v8_lvt w=38.4 l=0.15 ad=11.14 as=11.14 pd=77.38 ps=77.38 ; as xsao5
xsbo5 out onb5 db5 vss sky130_fd_pr__nfet_01v8_lvt w=115.2 l=0.15 ad=33.41 as=33.41 pd=231 ps=231 ; as xsao5
xsbd5 dump offb5 db5 vss sky130_fd_pr__nfet_01v8_lvt w=115.2 l=0.15 ad=33.41 as=33.41 pd=231 ps=231 ; as xsao5
xia5p offa5 mag5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; slow edges, so the two switches of a pair overlap
xia5n offa5 mag5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xja5p ona5 offa5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xja5n ona5 offa5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb5p1 offb5 mag5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5p2 offb5 fine_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5n1 offb5 mag5 nb5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5n2 nb5 fine_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb5p onb5 offb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb5n onb5 offb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4
xua4 da4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xub4 db4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=48 mult=48 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsao4 out ona4 da4 vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98
xsad4 dump offa4 da4 vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 ad=5.568 as=5.568 pd=38.98 ps=38.98
xsbo4 out onb4 db4 vss sky130_fd_pr__nfet_01v8_lvt w=57.6 l=0.15 ad=16.7 as=16.7 pd=115.8 ps=115.8
xsbd4 dump offb4 db4 vss sky130_fd_pr__nfet_01v8_lvt w=57.6 l=0.15 ad=16.7 as=16.7 pd=115.8 ps=115.8
xia4p offa4 mag4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia4n offa4 mag4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xja4p ona4 offa4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xja4n ona4 offa4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb4p1 offb4 mag4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4p2 offb4 fine_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4n1 offb4 mag4 nb4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4n2 nb4 fine_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb4p onb4 offb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb4n onb4 offb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
xua3 da3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xub3 db3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=24 mult=24 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsao3 out ona3 da3 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xsad3 dump offa3 da3 vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xsbo3 out onb3 db3 vss sky130_fd_pr__nfet_01v8_lvt w=28.8 l=0.15 ad=8.352 as=8.352 pd=58.18 ps=58.18
xsbd3 dump offb3 db3 vss sky130_fd_pr__nfet_01v8_lvt w=28.8 l=0.15 ad=8.352 as=8.352 pd=58.18 ps=58.18
xia3p offa3 mag3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia3n offa3 mag3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xja3p ona3 offa3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xja3n ona3 offa3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb3p1 offb3 mag3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3p2 offb3 fine_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3n1 offb3 mag3 nb3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3n2 nb3 fine_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb3p onb3 offb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb3n onb3 offb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xua2 da2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xub2 db2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsao2 out ona2 da2 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsad2 dump offa2 da2 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsbo2 out onb2 db2 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38
xsbd2 dump offb2 db2 vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38
xia2p offa2 mag2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia2n offa2 mag2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xja2p ona2 offa2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xja2n ona2 offa2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2p1 offb2 mag2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2p2 offb2 fine_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2n1 offb2 mag2 nb2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2n2 nb2 fine_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb2p onb2 offb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb2n onb2 offb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xua1 da1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xub1 db1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsao1 out ona1 da1 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsad1 dump offa1 da1 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsbo1 out onb1 db1 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xsbd1 dump offb1 db1 vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
xia1p offa1 mag1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia1n offa1 mag1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xja1p ona1 offa1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xja1n ona1 offa1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1p1 offb1 mag1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1p2 offb1 fine_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1n1 offb1 mag1 nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1n2 nb1 fine_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb1p onb1 offb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb1n onb1 offb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0
xua0 da0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xub0 db0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsao0 out ona0 da0 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsad0 dump offa0 da0 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsbo0 out onb0 db0 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsbd0 dump offb0 db0 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xia0p offa0 mag0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia0n offa0 mag0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xja0p ona0 offa0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xja0n ona0 offa0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb0p1 offb0 mag0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb0p2 offb0 fine_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb0n1 offb0 mag0 nb0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb0n2 nb0 fine_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb0p onb0 offb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjb0n onb0 offb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates
cwire_out out vss 20f
cwire_dump dump vss 20f
cwire_vbn vbn vss 10f
cwire_vcasc vcasc vss 5f

.ends weight_dac
