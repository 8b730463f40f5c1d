.subckt serstep10_sd vdd vss vbp vbc iin s1 s2 be0 be1 sten iico

* control inverters
xs1invp s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1invn s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbe0invp be0b be0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbe0invn be0b be0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbe1invp be1b be1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbe1invn be1b be1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteninvp stenb sten vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsteninvn stenb sten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump select, low while sten is high and the bias enable low
xbe0dn1 be0dump sten be0dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbe0dn2 be0dx be0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbe0dp1 be0dump sten vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbe0dp2 be0dump be0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbe1dn1 be1dump sten be1dx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbe1dn2 be1dx be1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbe1dp1 be1dump sten vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbe1dp2 be1dump be1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* kick cancel
xkickp kick stenb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkickn kick stenb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick kick vbp kick vdd sky130_fd_pr__pfet_01v8 w=150 l=20 nf=60 ad=21.75 as=22.475 pd=167.4 ps=172.98  $ 60 units, 0.3 of the 200 that sten switches: its channel charge cancels theirs on vbp

* bias sources, 10-bit array units of 0.25 ua and their cascodes
xib0s ib0s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=20 nf=32 ad=11.6 as=12.325 pd=89.28 ps=94.86  $ 32 units, 8 ua
xib0c ib0c vbc ib0s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2.5 nf=32 ad=11.6 as=12.325 pd=89.28 ps=94.86
xib0w iin be0b ib0c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib0d vss be0dump ib0c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1s ib1s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22  $ 16 units, 4 ua
xib1c ib1c vbc ib1s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
xib1w iin be1b ib1c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1d vss be1dump ib1c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2s ib2s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=20 nf=32 ad=11.6 as=12.325 pd=89.28 ps=94.86  $ 32 units, 8 ua, so m2 sits near one thermometer unit
xib2c ib2c vbc ib2s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2.5 nf=32 ad=11.6 as=12.325 pd=89.28 ps=94.86
xib2w dif stenb ib2c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisubs isubs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=20 nf=112 ad=40.6 as=41.325 pd=312.48 ps=318.06  $ 112 units, 28 ua, leaves the ico 4 ua; no cascode, the stack must fit inside one vsg of the ico's input diode
xisubw iico stenb isubs vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ three times the 8-bit switch for 28 ua at the same drop

* cascode bias
xcbs cbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xcbc cbc vbc cbs vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xcbw vcasc stenb cbc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbd vcasc vcasc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ narrow and long, so m1 sits about 0.13 v above its vdsat
xcboff vcasc stenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* memory input held low while powered down
xiinoff iin stenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ iin would float up to vdd with s0 open and dump its charge into the array at test-mode entry

* memory cell
* m1, m2 and their cascodes are two equal units each, m3 two devices of four m2 units each,
* m1 and m2 at the 8-bit cell's current density with half its width
xm1a m1d g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ low vt in moderate inversion keeps iin below 0.70 v at ss, -40 c
xm1b m1d g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=3 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm1ca iin vcasc m1d vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm1cb iin vcasc m1d vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xs1 iin s1 g1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nmos only and low vt, the one switch type with overdrive at ss, -40 c, 1.62 v
xs1d g1 s1b g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ half-size dummy cancels the channel charge of s1
xc1a g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 2.1 pf in four plates keeps the charge step of s1 small and the diode loop overdamped
xc1b g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1c g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1d g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* difference cell
xs2 iin s2 dif vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a m2d dif vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 180 um2 for m2 and 720 um2 for m3 hold the standing current's sigma near 0.25 ua at ss
xm2b m2d dif vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2ca dif vcasc m2d vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xm2cb dif vcasc m2d vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* output mirror, 1 to 4
xm3a m3d dif vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=6 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm3b m3d dif vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=6 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm3ca iico vcasc m3d vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm3cb iico vcasc m3d vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* wire
cg1 g1 vss 10f
cdif dif vss 30f
cvcasc vcasc vss 30f
cm1d m1d vss 5f
cm2d m2d vss 5f
cm3d m3d vss 10f
cisubs isubs vss 20f
.ends
