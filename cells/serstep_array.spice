.subckt serstep_array vdd vss vbp vbc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 iop ion

* thermometer segments, 16 units
xseg0 vdd vss vbp vbc t0 iop ion serstep_array_segment n=16
xseg1 vdd vss vbp vbc t1 iop ion serstep_array_segment n=16
xseg2 vdd vss vbp vbc t2 iop ion serstep_array_segment n=16
xseg3 vdd vss vbp vbc t3 iop ion serstep_array_segment n=16
xseg4 vdd vss vbp vbc t4 iop ion serstep_array_segment n=16
xseg5 vdd vss vbp vbc t5 iop ion serstep_array_segment n=16
xseg6 vdd vss vbp vbc t6 iop ion serstep_array_segment n=16
xseg7 vdd vss vbp vbc t7 iop ion serstep_array_segment n=16
xseg8 vdd vss vbp vbc t8 iop ion serstep_array_segment n=16
xseg9 vdd vss vbp vbc t9 iop ion serstep_array_segment n=16
xseg10 vdd vss vbp vbc t10 iop ion serstep_array_segment n=16
xseg11 vdd vss vbp vbc t11 iop ion serstep_array_segment n=16
xseg12 vdd vss vbp vbc t12 iop ion serstep_array_segment n=16
xseg13 vdd vss vbp vbc t13 iop ion serstep_array_segment n=16
xseg14 vdd vss vbp vbc t14 iop ion serstep_array_segment n=16

* binary segments
xsegb0 vdd vss vbp vbc b0 iop ion serstep_array_segment n=1
xsegb1 vdd vss vbp vbc b1 iop ion serstep_array_segment n=2
xsegb2 vdd vss vbp vbc b2 iop ion serstep_array_segment n=4
xsegb3 vdd vss vbp vbc b3 iop ion serstep_array_segment n=8

* wire
cvbp vbp vss 100f
cvbc vbc vss 100f
ciop iop vss 150f
cion ion vss 150f
.ends

* Merged fingers match a single unit only under ngbehavior=hsa, which the kit spinit and signoff set.
* Without it ngspice bins on the total width and a merged segment carries about 4 % less per unit.
.subckt serstep_array_segment vdd vss vbp vbc sel iop ion n=1

* source and cascode
xsrc src vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4*n} l=8 nf={n} ad={1.16*n} as={1.16*n} pd={8.58*n} ps={8.58*n}  $ long l for matching and output impedance
xcas mid vbc src vdd sky130_fd_pr__pfet_01v8_lvt w={4*n} l=1 nf={n} ad={1.16*n} as={1.16*n} pd={8.58*n} ps={8.58*n}  $ vbc from serstep_ref sets vsd of the source near 0.5 v, low vt keeps vbc above 0.35 v

* switch pair
xswp iop gp mid vdd sky130_fd_pr__pfet_01v8_lvt w={2*n} l=0.35 nf={n} ad={0.58*n} as={0.58*n} pd={4.58*n} ps={4.58*n}  $ low vt keeps the on switch source near 0.8 v at ss, -40 c
xswn ion gn mid vdd sky130_fd_pr__pfet_01v8_lvt w={2*n} l=0.35 nf={n} ad={0.58*n} as={0.58*n} pd={4.58*n} ps={4.58*n}

* driver
* one finger for each switch finger after the input stage, so every segment switches at the same time
xinv1n selb sel vss vss sky130_fd_pr__nfet_01v8 w={0.42*ceil(n/2)} l=0.15 nf={ceil(n/2)} ad={0.12*ceil(n/2)} as={0.12*ceil(n/2)} pd={1.42*ceil(n/2)} ps={1.42*ceil(n/2)}  $ one finger for two switch fingers, about 13 ff on a thermometer code pin
xinv1p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*ceil(n/2)} l=0.15 nf={ceil(n/2)} ad={0.24*ceil(n/2)} as={0.24*ceil(n/2)} pd={2.26*ceil(n/2)} ps={2.26*ceil(n/2)}
xinv2n selbuf selb vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 nf={n} ad={0.12*n} as={0.12*n} pd={1.42*n} ps={1.42*n}
xinv2p selbuf selb vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*n} l=0.15 nf={n} ad={0.24*n} as={0.24*n} pd={2.26*n} ps={2.26*n}

* switch gates
* each gate is pulled up only by the other one going low, so the gates cross low, both switches are
* on for a moment at every change and mid never loses its path. The cross-coupling also keeps both
* gates from sitting high together during gmin stepping, without which the dac sweep falls back to
* source stepping at most codes.
xgpn gp selbuf vss vss sky130_fd_pr__nfet_01v8 w={0.84*n} l=0.15 nf={n} ad={0.24*n} as={0.24*n} pd={2.26*n} ps={2.26*n}  $ overrides the pull-up while gn is still low
xgpp gp gn vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.3 nf={n} ad={0.12*n} as={0.12*n} pd={1.42*n} ps={1.42*n}  $ slower than gn's pull-up because selb leads selbuf by one stage, which evens out the two directions of the carry glitch
xgnn gn selb vss vss sky130_fd_pr__nfet_01v8 w={0.84*n} l=0.15 nf={n} ad={0.24*n} as={0.24*n} pd={2.26*n} ps={2.26*n}
xgnp gn gp vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*n} l=0.15 nf={n} ad={0.24*n} as={0.24*n} pd={2.26*n} ps={2.26*n}

* wire
csrc src vss {1e-15*n}
cmid mid vss {2e-15+0.5e-15*n}
.ends
