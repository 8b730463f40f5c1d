* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg
ven en_source 0 {vdd}
ren en_source en 1k
rtrimlow trimlow 0 1k
rtrimhigh vdd trimhigh 1k

* code a, then code b one clock after s2 closes
vb0 b0_source 0 pwl(0 {vdd*(codea-2*floor(codea/2))} {tstep} {vdd*(codea-2*floor(codea/2))} {tstep+tedge} {vdd*(codeb-2*floor(codeb/2))})
vb1 b1_source 0 pwl(0 {vdd*(floor(codea/2)-2*floor(codea/4))} {tstep} {vdd*(floor(codea/2)-2*floor(codea/4))} {tstep+tedge} {vdd*(floor(codeb/2)-2*floor(codeb/4))})
vb2 b2_source 0 pwl(0 {vdd*(floor(codea/4)-2*floor(codea/8))} {tstep} {vdd*(floor(codea/4)-2*floor(codea/8))} {tstep+tedge} {vdd*(floor(codeb/4)-2*floor(codeb/8))})
vb3 b3_source 0 pwl(0 {vdd*(floor(codea/8)-2*floor(codea/16))} {tstep} {vdd*(floor(codea/8)-2*floor(codea/16))} {tstep+tedge} {vdd*(floor(codeb/8)-2*floor(codeb/16))})
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k
rb3 b3_source b3 1k
vthermo thermo_source 0 0
rthermo thermo_source thermo 1k

xcore vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en
+ thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo thermo
+ b0 b1 b2 b3 tm s1 s2 be0 be1 sten outp outn cko serstep_core

* logic input
ccko cko 0 5f

