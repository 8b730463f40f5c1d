.subckt serstep_sd vdd vss vbp vbc iin s1 s2 be0 be1 sten iico

* control inverters
xs1invp s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1invn s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbe0invp be0b be0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbe0invn be0b be0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbe1invp be1b be1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbe1invn be1b be1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteninvp stenb sten vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsteninvn stenb sten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias sources
xib0s ib0s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22
xib0c ib0c vbc ib0s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22
xib0w iin be0b ib0c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1s ib1s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
xib1c ib1c vbc ib1s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
xib1w iin be1b ib1c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2s ib2s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=8 nf=15 ad=8.12 as=8.7 pd=64.12 ps=68.7
xib2c ib2c vbc ib2s vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=15 ad=8.12 as=8.7 pd=64.12 ps=68.7
xib2w dif stenb ib2c vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisubs isubs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=8 nf=11 ad=5.8 as=6.38 pd=45.8 ps=50.38  $ no cascode: the stack must fit inside one vsg of the ico's input diode
xisubw iico stenb isubs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
xcbs cbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcbc cbc vbc cbs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcbw vcasc stenb cbc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbd vcasc vcasc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ narrow and long, so m1 sits about 0.13 v above its vdsat
xcboff vcasc stenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* memory input held low while powered down
xiinoff iin stenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ iin would float up to vdd with s0 open and dump its charge into the array at test-mode entry

* memory cell
* m1, m2, m3 and their cascodes are two equal units each, for the common-centroid layout;
* m2 and m3 are four times m1's area at the same w/l, since only their mismatch reaches the count
xm1a m1d g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=3 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32  $ low vt in moderate inversion keeps iin below 0.70 v at ss, -40 c
xm1b m1d g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=3 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32
xm1ca iin vcasc m1d vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32
xm1cb iin vcasc m1d vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32
xs1 iin s1 g1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nmos only and low vt, the one switch type with overdrive at ss, -40 c, 1.62 v
xs1d g1 s1b g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6  $ half-size dummy cancels the channel charge of s1
xc1a g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 2.1 pf in four plates keeps the charge step of s1 small and the diode loop overdamped
xc1b g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1c g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc1d g1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* difference cell
xs2 iin s2 dif vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a m2d dif vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32  $ 360 um2 a device, w/l as m1's: halves the m3 to m2 error, which sets the count of a -3 lsb step
xm2b m2d dif vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32
xm2ca dif vcasc m2d vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32
xm2cb dif vcasc m2d vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32

* output mirror
xm3a m3d dif vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32
xm3b m3d dif vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32
xm3ca iico vcasc m3d vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32
xm3cb iico vcasc m3d vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32

.ends
