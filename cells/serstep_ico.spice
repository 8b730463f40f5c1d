.subckt serstep_ico vdd vss iico sten cko

* enable inverter
xsteninvp stenb sten vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsteninvn stenb sten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input diode
xin iico iico vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low vt leaves iico room for the m3 cascode at ss, 1.62 v
xinoff iico sten vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* replica half-cell
xrt rtail iico vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp vcn vss rtail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6
xrb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6
xvcncap vss vcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring
xs1 vdd vss iico vcn o4p o4m o1p o1m serstep_ico_stage
xs2 vdd vss iico vcn o1p o1m o2p o2m serstep_ico_stage
xs3 vdd vss iico vcn o2p o2m o3p o3m serstep_ico_stage
xs4 vdd vss iico vcn o3p o3m o4m o4p serstep_ico_stage

* differential to cmos
xct ctail iico vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp cmir o4p ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm cout o4m ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnd cmir cmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcno cout cmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff cout stenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds cout low with sten low, so the buffer draws no crowbar current

* output buffer
xb1p b1 cout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1n b1 cout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2p cko b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94
xb2n cko b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt serstep_ico_stage vdd vss iico vcn inp inm outp outm

* tail and pair
xtail tail iico vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp outm inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ standard vt keeps the tail node above the swing
xpm outp inm tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* symmetric loads
xdm outm outm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ narrow and long, so the swing is mostly overdrive
xbm outm vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6
xdp outp outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbp outp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.6 ps=1.6

* timing capacitors
xcm vdd outm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate cap, not mim: thinner oxide at ff and thicker at ss offset the loads, where mim would add to them
xcp vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ short, since the drawn ring wiring adds about 16 ff a node

.ends
