Serstep 10-bit wake-up from EN and full-scale settling after a trim change, code 1023 into the loads and 2 pF
.include $ROOT/cells/serstep10_core.spice

.param ten=1u hold=30u tedge=0.2n
.param tdown={ten+hold} tup={ten+2*hold}

* supply and reference
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
iref vdd iref 10u
rref vdd iref 100meg

* enable, high for the code 0 operating point, then low until ten
* venhold is set to 0 before the transient, so its initial point is the part's off state
venrise enrise 0 pwl(0 0 {ten} 0 {ten+tedge} {vccd})
venhold en_source enrise {vccd}
ren en_source en 1k

* trim register, 10000 (reset) to 01111 at tdown and back at tup, every bit on one edge
vtrimfall trimfall_source 0 pwl(0 {vccd} {tdown} {vccd} {tdown+tedge} 0 {tup} 0 {tup+tedge} {vccd})
vtrimrise trimrise_source 0 pwl(0 0 {tdown} 0 {tdown+tedge} {vccd} {tup} {vccd} {tup+tedge} 0)
rtrim4 trimfall_source trim4 1k
rtrim3 trimrise_source trim3 1k
rtrim2 trimrise_source trim2 1k
rtrim1 trimrise_source trim1 1k
rtrim0 trimrise_source trim0 1k

* code register, 0 for the operating point, then 1023
vcode code_source 0 0
rt0 code_source t0 1k
rt1 code_source t1 1k
rt2 code_source t2 1k
rt3 code_source t3 1k
rt4 code_source t4 1k
rt5 code_source t5 1k
rt6 code_source t6 1k
rt7 code_source t7 1k
rt8 code_source t8 1k
rt9 code_source t9 1k
rt10 code_source t10 1k
rt11 code_source t11 1k
rt12 code_source t12 1k
rt13 code_source t13 1k
rt14 code_source t14 1k
rt15 code_source t15 1k
rt16 code_source t16 1k
rt17 code_source t17 1k
rt18 code_source t18 1k
rt19 code_source t19 1k
rt20 code_source t20 1k
rt21 code_source t21 1k
rt22 code_source t22 1k
rt23 code_source t23 1k
rt24 code_source t24 1k
rt25 code_source t25 1k
rt26 code_source t26 1k
rt27 code_source t27 1k
rt28 code_source t28 1k
rt29 code_source t29 1k
rt30 code_source t30 1k
rb0 code_source b0 1k
rb1 code_source b1 1k
rb2 code_source b2 1k
rb3 code_source b3 1k
rb4 code_source b4 1k

* normal mode
rtm tm 0 1k
rsten sten 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rbe0 be0 0 1k
rbe1 be1 0 1k

xcore vdd 0 iref trim0 trim1 trim2 trim3 trim4 en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 tm s1 s2 be0 be1 sten outp outn cko serstep10_core

* external loads and logic input
coutp outp 0 2p
coutn outn 0 2p
ccko cko 0 5f

.control
set num_threads=1
save v(vccd) v(outp) v(outn) v(en) v(trim4) v(xcore.vbp) v(xcore.vbc)

* code 0, part on
op
echo "zero_code_v = $&v(outp)"
echo "zero_code_outn_v = $&v(outn)"

* code 1023 from the off state, one hold past tup
* a 2 ns largest step moves every figure by under 0.3 %
alter venhold dc = 0
set high = $&v(vccd)
alter vcode dc = $high
tran 1n 91u 0 10n
wrdata wake.txt v(outp) v(en) v(trim4)
wrdata wake_bias.txt v(xcore.vbp) v(xcore.vbc)
.endc
.end
