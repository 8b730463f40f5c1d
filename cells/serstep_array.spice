.subckt serstep_array vdd vss vbp vbc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 iop ion

* thermometer segments, 16 units
xseg0 vdd vss vbp vbc t0 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg1 vdd vss vbp vbc t1 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg2 vdd vss vbp vbc t2 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg3 vdd vss vbp vbc t3 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg4 vdd vss vbp vbc t4 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg5 vdd vss vbp vbc t5 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg6 vdd vss vbp vbc t6 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg7 vdd vss vbp vbc t7 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg8 vdd vss vbp vbc t8 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg9 vdd vss vbp vbc t9 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg10 vdd vss vbp vbc t10 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg11 vdd vss vbp vbc t11 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg12 vdd vss vbp vbc t12 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg13 vdd vss vbp vbc t13 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9
xseg14 vdd vss vbp vbc t14 iop ion serstep_array_segment n=16 wn=15 nfn=4 wp=1.9

* binary segments
xsegb0 vdd vss vbp vbc b0 iop ion serstep_array_segment n=1 wn=3.36 nfn=1 wp=0.42
xsegb1 vdd vss vbp vbc b1 iop ion serstep_array_segment n=2 wn=4.2 nfn=2 wp=0.52
xsegb2 vdd vss vbp vbc b2 iop ion serstep_array_segment n=4 wn=5.7 nfn=2 wp=0.7
xsegb3 vdd vss vbp vbc b3 iop ion serstep_array_segment n=8 wn=8.7 nfn=3 wp=1.1

* dummies on the gate poly of the unit rows: the ring columns and the binary group's spare unit
xdummy vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=8 nf=33 ad=38.28 as=38.28 pd=283.14 ps=283.14
.ends

* Merged fingers match a single unit only under ngbehavior=hsa, which the kit spinit and signoff set.
* Without it ngspice bins on the total width and a merged segment carries about 4 % less per unit.
.subckt serstep_array_segment vdd vss vbp vbc sel iop ion n=1 wn=3.36 nfn=1 wp=0.42

* source and cascode
xsrc src vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4*n} l=8 nf={n} ad={1.16*n} as={1.16*n} pd={8.58*n} ps={8.58*n}  $ long l for matching and output impedance
xcas mid vbc src vdd sky130_fd_pr__pfet_01v8_lvt w={4*n} l=1 nf={n} ad={1.16*n} as={1.16*n} pd={8.58*n} ps={8.58*n}  $ vbc from serstep_ref sets vsd of the source near 0.5 v, low vt keeps vbc above 0.35 v

* switch pair
xswp iop gp mid vdd sky130_fd_pr__pfet_01v8_lvt w={2*n} l=0.35 nf={n} ad={0.58*n} as={0.58*n} pd={4.58*n} ps={4.58*n}  $ low vt keeps the on switch source near 0.8 v at ss, -40 c
xswn ion gn mid vdd sky130_fd_pr__pfet_01v8_lvt w={2*n} l=0.35 nf={n} ad={0.58*n} as={0.58*n} pd={4.58*n} ps={4.58*n}

* driver, sized with the switch gate and its wire so that every segment's edges keep time, and with an
* eight-times stronger pull-down, so that both switch gates cross low and the pair makes before it breaks
xinv1n gp sel vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nfn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nfn} ps={2*wn+0.58*nfn}
xinv1p gp sel vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xinv2n gn gp vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nfn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nfn} ps={2*wn+0.58*nfn}
xinv2p gn gp vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
