Serstep 10-bit counts per LSB through the sample-and-difference circuit and the ICO
.include $ROOT/cells/serstep10_core.spice

* base cycle, code 31 to 31 with no bias source, then the b0 cycle, code 0 to 1 with ib0 on
.param codea=31 codeb=31 codec=0 coded=1
.param ttm=0.2u tsten=0.2u ts1off=6.2u ts2on=6.3u tstep=6.4u
.param tnext=11.5u ts1off2=16.5u ts2on2=16.6u tstep2=16.7u
.param tedge=0.2n
.csparam vdd_level={vdd}

.include $ROOT/benches/serstep10/parts/core_controls.spice

* sequence controls
vtm tm_source 0 pwl(0 0 {ttm} 0 {ttm+tedge} {vdd})
rtm tm_source tm 1k
vsten sten_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rsten sten_source sten 1k
vs1 s1_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd} {ts1off} {vdd} {ts1off+tedge} 0
+ {tnext} 0 {tnext+tedge} {vdd} {ts1off2} {vdd} {ts1off2+tedge} 0)
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0 0 {ts2on} 0 {ts2on+tedge} {vdd} {tnext} {vdd} {tnext+tedge} 0 {ts2on2} 0 {ts2on2+tedge} {vdd})
rs2 s2_source s2 1k
vbe0 be0_source 0 pwl(0 0 {tnext} 0 {tnext+tedge} {vdd})
rbe0 be0_source be0 1k
rbe1 be1 0 1k

.control
set num_threads=1

* dc step of b0 against the mean step, normal mode into the load
alterparam codea=0
reset
op
set zero = $&v(outp)
alterparam codea=1
reset
op
set one = $&v(outp)
alterparam codea=31
reset
alter vthermo dc = $&vdd_level
op
set full = $&v(outp)
alter vthermo dc = 0
let b0_step_lsb = ($one - $zero) / (($full - $zero) / 1023)
echo "b0_step_lsb = $&b0_step_lsb"

save v(cko)
alterparam codea=31
reset
tran 0.75n 21.8u
wrdata ico_gain.txt v(cko)
.endc
.end
