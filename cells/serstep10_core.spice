.subckt serstep10_core vdd vss iref trim0 trim1 trim2 trim3 trim4 en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 tm s1 s2 be0 be1 sten outp outn cko

xref vdd vss iref trim0 trim1 trim2 trim3 trim4 en vbp vbc serstep10_ref
xarray vdd vss vbp vbc
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 iop ion serstep10_array
xout vdd vss iop ion tm outp outn iin serstep_out
xsd vdd vss vbp vbc iin s1 s2 be0 be1 sten iico serstep10_sd
xico vdd vss iico sten cko serstep_ico

* wire
* the array is about four times the 8-bit one in each of its bias and output runs
cvbp vbp vss 200f
cvbc vbc vss 200f
ciop iop vss 200f
cion ion vss 200f
ciin iin vss 40f
ciico iico vss 20f
.ends
