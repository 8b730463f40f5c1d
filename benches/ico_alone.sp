Serstep ICO alone, one LSB on top of its self-test bias of four units
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ibase=4u istep=0 tsten=0.2u tstep=5.7u tedge=0.2n

vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vsten sten_source 0 pwl(0 0 {tsten} 0 {tsten+tedge} {vdd})
rsten sten_source sten 1k

xico vdd 0 iico sten cko serstep_ico

* sink like the output mirror m3, with its cascode and its own capacitance
iin vdd mirror pwl(0 {ibase} {tstep} {ibase} {tstep+20n} {ibase+istep})
xmdc mirror cascode mirrord 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmd mirrord mirror 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmo sinkd mirror 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmc sink cascode sinkd 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
vcascode cascode 0 0.65
vsense iico sink 0

* counter clock input
xload cko q 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(cko) v(iico) i(vsense)

alterparam istep=0
reset
tran 0.5n 10.8u
meas tran ibase_down avg i(vsense) from=1.5u to=5.5u
meas tran ibase_up avg i(vsense) from=6.7u to=10.7u
meas tran iico_v avg v(iico) from=1.5u to=5.5u
let base_change = ibase_up - ibase_down
let input_ua = ibase_down / 1e-6
set base_change = $&base_change
echo "input_ua = $&input_ua"
wrdata ico_alone_base.txt v(cko)

alterparam istep=1u
reset
tran 0.5n 10.8u
meas tran istep_down avg i(vsense) from=1.5u to=5.5u
meas tran istep_up avg i(vsense) from=6.7u to=10.7u
wrdata ico_alone_step.txt v(cko)

let step_lsb = (istep_up - istep_down - $base_change) / 1e-6
echo "step_lsb = $&step_lsb"
.endc
.end
