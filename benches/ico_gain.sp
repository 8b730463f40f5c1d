Serstep counts per LSB through the sample-and-difference circuit and the ICO
.include $ROOT/cells/serstep_core.spice

.param codea=15 codeb=15 biason=0
.param ttm=0.5u tsten=0.5u ts1on=0.5u ts1off=7.5u ts2on=7.6u tstep=7.7u tend=12.8u
.param tedge=0.2n
.csparam vdd_level={vdd}

.include $ROOT/benches/parts/core_controls.spice

* sequence controls
vtm tm_source 0 pwl(0 0 {ttm} 0 {ttm+tedge} {vdd})
rtm tm_source tm 1k
vsten sten_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rsten sten_source sten 1k
vs1 s1_source 0 pwl(0 0 {ts1on} 0 {ts1on+tedge} {vdd} {ts1off} {vdd} {ts1off+tedge} 0)
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0 0 {ts2on} 0 {ts2on+tedge} {vdd})
rs2 s2_source s2 1k
vbias bias_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {biason*vdd})
rbe0 bias_source be0 1k
rbe1 bias_source be1 1k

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
alterparam codea=15
reset
alter vthermo dc = $&vdd_level
op
set full = $&v(outp)
alter vthermo dc = 0
let b0_step_lsb = ($one - $zero) / (($full - $zero) / 255)
echo "b0_step_lsb = $&b0_step_lsb"

save v(cko)
alterparam codea=15
alterparam codeb=15
alterparam biason=0
reset
tran 0.75n 12.8u
wrdata ico_gain_base.txt v(cko)

alterparam codea=0
alterparam codeb=1
alterparam biason=1
reset
tran 0.75n 12.8u
wrdata ico_gain_b0.txt v(cko)
.endc
.end
