.subckt serstep_ref vdd vss iref trim0 trim1 trim2 trim3 trim4 en vbp vbc

* input diode
xdiode iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6  $ 0.5 ua a finger, low vt leaves the legs room at ss, 1.62 v

* mirror legs into the master diode
* every leg is four copies of its one-unit size, so the master carries 40 ua
xbase vbp gbase vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=5 nf=64 ad=18.56 as=18.56 pd=165.2 ps=165.2  $ 64 leg fingers at the diode's 0.5 ua each, 80 % of the master current
xbasefine_0 vbp gbase vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=4.3 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18  $ 0.45 of a diode finger tops the base leg up to 84.5 %
xbasefine_1 vbp gbase vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=4.3 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xbasefine_2 vbp gbase vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=4.3 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xbasefine_3 vbp gbase vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=4.3 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg0_0 vbp g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=20 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18  $ narrow legs carry about 0.78 of a wide finger of their length
xleg0_1 vbp g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=20 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg0_2 vbp g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=20 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg0_3 vbp g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=20 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg1_0 vbp g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=10 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg1_1 vbp g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=10 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg1_2 vbp g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=10 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg1_3 vbp g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=10 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg2_0 vbp g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg2_1 vbp g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg2_2 vbp g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg2_3 vbp g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg3a_0 vbp g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg3a_1 vbp g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg3a_2 vbp g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg3a_3 vbp g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg3b_0 vbp g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg3b_1 vbp g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg3b_2 vbp g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg3b_3 vbp g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4a_0 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4a_1 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4a_2 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4a_3 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4b_0 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4b_1 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4b_2 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4b_3 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4c_0 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4c_1 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4c_2 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4c_3 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4d_0 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4d_1 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4d_2 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xleg4d_3 vbp g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=5 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* master diode
xmaster vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=8 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2  $ forty array units at four times the reference, so vbp recovers from switching kicks in about 0.3 us

* cascode bias
xcasleg vbc gbase vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=5 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ eight diode fingers, 4 ua, so vbc recovers from switching kicks within a few hundred ns
xcastop vbctop vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 nf=4 ad=0.8 as=0.8 pd=7.92 ps=7.92  $ in triode, holds the unit source vsd near 0.5 v, 0.2 v above its vdsat
xcasrep vbc vbc vbctop vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ four array cascode units at one unit each

* leg gates
* each leg gate is switched between the diode and vss, so no switch sits in a current path
xpassbase gbase enbuf iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffbase gbase enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass0 g0 on0 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff0 g0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass1 g1 on1 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff1 g1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass2 g2 on2 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff2 g2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass3 g3 on3 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff3 g3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass4 g4 on4 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff4 g4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable and trim decode
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenbufn enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenbufp enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdec0 vdd vss enbuf trim0 off0 on0 serstep_ref_and2
xdec1 vdd vss enbuf trim1 off1 on1 serstep_ref_and2
xdec2 vdd vss enbuf trim2 off2 on2 serstep_ref_and2
xdec3 vdd vss enbuf trim3 off3 on3 serstep_ref_and2
xdec4 vdd vss enbuf trim4 off4 on4 serstep_ref_and2

* power-down clamps
xupvbp vbp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xupvbc vbc enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire
cng iref vss 50f
cvbp vbp vss 50f
.ends

.subckt serstep_ref_and2 vdd vss a b y_n y
* a (the enable) sits next to vss, so the stack node is held while the part is on
xna1 y_n b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa1 y_n a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa2 y_n b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn y y_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp y y_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
