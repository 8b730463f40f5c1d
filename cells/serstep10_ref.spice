.subckt serstep10_ref vdd vss iref trim0 trim1 trim2 trim3 trim4 en vbp vbc

* input diode
* self-cascode: the low-vt cascode gates sit on iref, so the diode and the legs below them
* run at the same drain voltage, 0.12 to 0.16 v, wherever vbp sits
xdiodecas iref iref dmid vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6  $ low vt and 64 times the diode's w/l set the drain voltage
xdiode dmid iref vss vss sky130_fd_pr__nfet_01v8 w=100 l=5 nf=50 ad=29 as=29 pd=229 ps=229  $ 0.2 ua a finger

* mirror legs into the master
* every leg is groups of four diode fingers, 0.5 % of the reset-code current a group
xlegcas vbp iref sum vss sky130_fd_pr__nfet_01v8_lvt w=2560 l=0.5 nf=512 ad=742.4 as=742.4 pd=5417 ps=5417  $ sixteen diode cascodes, the diode's density at the reset code
xbase sum gbase vss vss sky130_fd_pr__nfet_01v8 w=1352 l=5 nf=676 ad=392.1 as=392.1 pd=3096 ps=3096  $ 84.5 %
xleg0 sum g0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xleg1 sum g1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=5 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xleg2 sum g2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=5 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xleg3 sum g3 vss vss sky130_fd_pr__nfet_01v8 w=128 l=5 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xleg4 sum g4 vss vss sky130_fd_pr__nfet_01v8 w=256 l=5 nf=128 ad=74.24 as=74.24 pd=586.2 ps=586.2

* master
* a copy of the 10-bit array's source and cascode stack, so the master source runs at the units' vsd
* and the array copies it exactly at every temperature
xmaster msrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=20 nf=640 ad=464 as=464 pd=3571 ps=3571  $ 640 array units at 16 times the reference, so vbp settles within the wake-up time
xmastercas vbp vbc msrc vdd sky130_fd_pr__pfet_01v8_lvt w=1600 l=2.5 nf=640 ad=464 as=464 pd=3571 ps=3571  $ 640 array cascode units

xclampm vss msrc sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2  $ holds the master drain above -0.9 v while vbp falls at wake-up

* cascode bias
xcasleg vbc gbase vss vss sky130_fd_pr__nfet_01v8 w=160 l=5 nf=80 ad=46.4 as=46.4 pd=366.4 ps=366.4  $ 16 ua, because vbc drives 1023 cascode gates and limited the wake-up at 4 ua
xcastop vbctop vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=8 nf=16 ad=3.25 as=3.25 pd=31.68 ps=31.68  $ in triode, holds the unit source vsd near 0.5 v, 0.2 v above its vdsat
xcasrep vbc vbc vbctop vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2.5 nf=64 ad=46.4 as=46.4 pd=357.1 ps=357.1  $ 64 array cascode units at one unit each

* leg gates
* each leg gate is switched between the diode and vss, so no switch sits in a current path
xpassbase gbase enbuf iref vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=4 ad=4.87 as=4.87 pd=35.92 ps=35.92  $ wide, because the base and cascode-bias gates charge through it after en and trim changes, slowest at ss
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
