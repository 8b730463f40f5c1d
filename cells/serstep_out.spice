.subckt serstep_out vdd vss iop ion tm outp outn iin

* loads
xrlp outp vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48  $ 2 kohm with the head resistance
xrln outn vss vss sky130_fd_pr__res_high_po w=1.41 l=7.48
rion ion outn sky130_fd_pr__res_generic_m2 w=0.5 l=20  $ wire, ion always feeds outn; the same strap in m1 stalls newton at every dc point

* output switch sl
xsln iop slon outp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2  $ about 0.07 v drop at full scale, ss, -40 c
xslp iop sloff outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* memory switch s0
xs0 iop s0on iin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low vt for 0.2 v overdrive at 0.7 v, long l for leakage

* make-before-break
* s0 closes on the fast edge and opens on the slow one, sl the other way round, so both
* are closed for a moment at each change of tm and iop never floats
xs0skew vdd vss tm s0delay serstep_out_fastfall
xs0drv vdd vss s0delay s0on serstep_out_inv
xslskew vdd vss tm sldelay serstep_out_fastrise
xslbuf vdd vss sldelay sloff serstep_out_inv
xsldrv vdd vss sloff slon serstep_out_inv

* wire
cs0delay s0delay vss 10f
csldelay sldelay vss 10f
ciop iop vss 20f
coutp outp vss 30f
.ends

.subckt serstep_out_inv vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends

.subckt serstep_out_fastfall vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up sets the slow edge
.ends

.subckt serstep_out_fastrise vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-down sets the slow edge
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
