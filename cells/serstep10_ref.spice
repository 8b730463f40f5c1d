.subckt serstep10_ref vdd vss iref trim0 trim1 trim2 trim3 trim4 en vbp vbc

* input diode
* self-cascode: the low-vt cascode gates sit on iref, so the diode and the legs below them
* run at the same drain voltage, 0.12 to 0.16 v, wherever vbp sits
xdiodecas iref iref dmid vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6  $ low vt and 64 times the diode's w/l set the drain voltage
xdiode dmid iref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 nf=50 ad=29 as=29 pd=229 ps=229  $ 0.2 ua a finger

* mirror legs into the master
* every leg is whole diode fingers, 0.5 % of the reset-code current each
xlegcas vbp iref sum vss sky130_fd_pr__nfet_01v8_lvt w=640 l=0.5 nf=128 ad=185.6 as=185.6 pd=1354 ps=1354  $ four diode cascodes, the diode's density at the reset code
xbase sum gbase vss vss sky130_fd_pr__nfet_01v8 w=338 l=5 nf=169 ad=98.02 as=98.02 pd=774 ps=774  $ 84.5 %
xleg0 sum g0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xleg1 sum g1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xleg2 sum g2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xleg3 sum g3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=5 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xleg4 sum g4 vss vss sky130_fd_pr__nfet_01v8 w=64 l=5 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6

* master
* a copy of the 10-bit array's source and cascode stack, so the master source runs at the units' vsd
* and the array copies it exactly at every temperature
xmaster msrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=20 nf=160 ad=116 as=116 pd=892.8 ps=892.8  $ 160 array units at four times the reference
xmastercas vbp vbc msrc vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=2.5 nf=160 ad=116 as=116 pd=892.8 ps=892.8  $ 160 array cascode units

* cascode bias
xcasleg vbc gbase vss vss sky130_fd_pr__nfet_01v8 w=40 l=5 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6  $ twenty diode fingers, 4 ua, so vbc recovers from switching kicks within a few hundred ns
xcastop vbctop vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=8 nf=4 ad=0.8 as=0.8 pd=7.92 ps=7.92  $ in triode, holds the unit source vsd near 0.5 v, 0.2 v above its vdsat
xcasrep vbc vbc vbctop vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28  $ sixteen array cascode units at one unit each

* leg gates
* each leg gate is switched between the diode and vss, so no switch sits in a current path
xpassbase gbase enbuf iref vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98  $ wide, because the base and cascode-bias gates charge through it after en and trim changes, slowest at ss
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
xdec0 vdd vss enbuf trim0 off0 on0 serstep10_ref_and2
xdec1 vdd vss enbuf trim1 off1 on1 serstep10_ref_and2
xdec2 vdd vss enbuf trim2 off2 on2 serstep10_ref_and2
xdec3 vdd vss enbuf trim3 off3 on3 serstep10_ref_and2
xdec4 vdd vss enbuf trim4 off4 on4 serstep10_ref_and2

* power-down clamps
xupvbp vbp enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xupvbc vbc enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire
cng iref vss 50f
cvbp vbp vss 50f
csum sum vss 50f
cdmid dmid vss 20f
cmsrc msrc vss 50f
.ends

.subckt serstep10_ref_and2 vdd vss a b y_n y
* a (the enable) sits next to vss, so the stack node is held while the part is on
xna1 y_n b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa1 y_n a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa2 y_n b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn y y_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp y y_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
