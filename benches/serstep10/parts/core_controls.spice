* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg
ven en_source 0 {vdd}
ren en_source en 1k
rtrimlow trimlow 0 1k
rtrimhigh vdd trimhigh 1k

* code a, code b from tstep, code c from tnext and code d from tstep2
vb0 b0_source 0 pwl(0 {vdd*(codea-2*floor(codea/2))} {tstep} {vdd*(codea-2*floor(codea/2))} {tstep+tedge} {vdd*(codeb-2*floor(codeb/2))} {tnext} {vdd*(codeb-2*floor(codeb/2))} {tnext+tedge} {vdd*(codec-2*floor(codec/2))} {tstep2} {vdd*(codec-2*floor(codec/2))} {tstep2+tedge} {vdd*(coded-2*floor(coded/2))})
vb1 b1_source 0 pwl(0 {vdd*(floor(codea/2)-2*floor(codea/4))} {tstep} {vdd*(floor(codea/2)-2*floor(codea/4))} {tstep+tedge} {vdd*(floor(codeb/2)-2*floor(codeb/4))} {tnext} {vdd*(floor(codeb/2)-2*floor(codeb/4))} {tnext+tedge} {vdd*(floor(codec/2)-2*floor(codec/4))} {tstep2} {vdd*(floor(codec/2)-2*floor(codec/4))} {tstep2+tedge} {vdd*(floor(coded/2)-2*floor(coded/4))})
vb2 b2_source 0 pwl(0 {vdd*(floor(codea/4)-2*floor(codea/8))} {tstep} {vdd*(floor(codea/4)-2*floor(codea/8))} {tstep+tedge} {vdd*(floor(codeb/4)-2*floor(codeb/8))} {tnext} {vdd*(floor(codeb/4)-2*floor(codeb/8))} {tnext+tedge} {vdd*(floor(codec/4)-2*floor(codec/8))} {tstep2} {vdd*(floor(codec/4)-2*floor(codec/8))} {tstep2+tedge} {vdd*(floor(coded/4)-2*floor(coded/8))})
vb3 b3_source 0 pwl(0 {vdd*(floor(codea/8)-2*floor(codea/16))} {tstep} {vdd*(floor(codea/8)-2*floor(codea/16))} {tstep+tedge} {vdd*(floor(codeb/8)-2*floor(codeb/16))} {tnext} {vdd*(floor(codeb/8)-2*floor(codeb/16))} {tnext+tedge} {vdd*(floor(codec/8)-2*floor(codec/16))} {tstep2} {vdd*(floor(codec/8)-2*floor(codec/16))} {tstep2+tedge} {vdd*(floor(coded/8)-2*floor(coded/16))})
vb4 b4_source 0 pwl(0 {vdd*(floor(codea/16)-2*floor(codea/32))} {tstep} {vdd*(floor(codea/16)-2*floor(codea/32))} {tstep+tedge} {vdd*(floor(codeb/16)-2*floor(codeb/32))} {tnext} {vdd*(floor(codeb/16)-2*floor(codeb/32))} {tnext+tedge} {vdd*(floor(codec/16)-2*floor(codec/32))} {tstep2} {vdd*(floor(codec/16)-2*floor(codec/32))} {tstep2+tedge} {vdd*(floor(coded/16)-2*floor(coded/32))})
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k
rb3 b3_source b3 1k
rb4 b4_source b4 1k
vthermo thermo_source 0 0
rthermo thermo_source thermo 1k

xcore vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en
+ thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo
+ thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo
+ b0 b1 b2 b3 b4 tm s1 s2 be0 be1 sten outp outn cko serstep10_core

* logic input
ccko cko 0 5f
