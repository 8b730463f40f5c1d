Serstep 10-bit ico count in the up gate of a -1 LSB step, and the ico standing current, with mismatch
.include $ROOT/cells/serstep10_ref.spice
.include $ROOT/cells/serstep10_array.spice
.include $ROOT/cells/serstep_out.spice
.include $ROOT/cells/serstep10_sd.spice
.include $ROOT/cells/serstep_ico.spice

* code 1 to 0 with ib0 on, so m1 holds 33 units and the ico gets its standing current less four units
.param tsten=0.2u ts1off=6.2u ts2on=6.3u tstep=6.4u
.param tedge=0.2n

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg
ven en_source 0 {vdd}
ren en_source en 1k
rtrimlow trimlow 0 1k
rtrimhigh vdd trimhigh 1k

* code and sequence controls
vb0 b0_source 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
rb0 b0_source b0 1k
rlow low 0 1k
vsten sten_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rsten sten_source sten 1k
rtm sten_source tm 1k
rbe0 sten_source be0 1k
rbe1 be1 0 1k
vs1 s1_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd} {ts1off} {vdd} {ts1off+tedge} 0)
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0 0 {ts2on} 0 {ts2on+tedge} {vdd})
rs2 s2_source s2 1k

* the core's blocks and wire loads, with a sense source in the ico's input
xref vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en vbp vbc serstep10_ref
xarray vdd 0 vbp vbc low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low
+ b0 low low low low iop ion serstep10_array
xout vdd 0 iop ion tm outp outn iin serstep_out
xsd vdd 0 vbp vbc iin s1 s2 be0 be1 sten iicosense serstep10_sd
vsense iico iicosense 0
xico vdd 0 iico sten cko serstep_ico
cvbp vbp 0 200f
cvbc vbc 0 200f
ciop iop 0 200f
cion ion 0 200f
ciin iin 0 40f
ciico iico 0 20f
ccko cko 0 5f

.control
set num_threads=1
save v(cko) v(iin) v(xsd.dif) i(vsense)
tran 1n 11.4u

* standing current, difference cell on ib2 alone before s1 opens
meas tran standing avg i(vsense) from=4.2u to=6.2u
let standing_ua = standing * 1e6
echo "standing_current_ua = $&standing_ua"

* memory input and difference node, which move with the seed
meas tran iin_v find v(iin) at=6.1u
meas tran dif_v find v(xsd.dif) at=7.3u
echo "memory_input_v = $&iin_v"
echo "difference_node_v = $&dif_v"

wrdata sd_mismatch.txt v(cko)
.endc
.end
