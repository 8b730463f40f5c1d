.subckt serstep_core vdd vss iref trim0 trim1 trim2 trim3 trim4 en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ tm s1 s2 be0 be1 sten outp outn cko

xref vdd vss iref trim0 trim1 trim2 trim3 trim4 en vbp vbc serstep_ref
xarray vdd vss vbp vbc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 iop ion serstep_array
xout vdd vss iop ion tm outp outn iin serstep_out
xsd vdd vss vbp vbc iin s1 s2 be0 be1 sten iico serstep_sd
xico vdd vss iico sten cko serstep_ico

* wire
cvbp vbp vss 60f
cvbc vbc vss 60f
ciop iop vss 80f
cion ion vss 80f
ciin iin vss 20f
.ends
