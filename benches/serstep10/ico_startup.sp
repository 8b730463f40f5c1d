Serstep 10-bit ICO start-up from STEN rising to a steady period
.include $ROOT/cells/serstep10_core.spice

.param codea=31 codeb=31 codec=31 coded=31 tstep=1u tnext=2u tstep2=3u
.param ttm=0.2u tsten=0.2u
.param tedge=0.2n

.include $ROOT/benches/serstep10/parts/core_controls.spice

vtm tm_source 0 pwl(0 0 {ttm} 0 {ttm+tedge} {vdd})
rtm tm_source tm 1k
vsten sten_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rsten sten_source sten 1k
vs1 s1_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rs1 s1_source s1 1k
rs2 s2 0 1k
rbe0 be0 0 1k
rbe1 be1 0 1k

.control
set num_threads=1
save v(cko)
tran 0.75n 3.4u
wrdata ico_startup.txt v(cko)
.endc
.end
