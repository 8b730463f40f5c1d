Serstep sample-and-difference circuit alone, output step against input step
.include $ROOT/cells/serstep_ref.spice
.include $ROOT/cells/serstep_sd.spice

* bias from the reference block at its reset trim
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg
ven en_source 0 {vdd}
ren en_source en 1k
rtrimlow trimlow 0 1k
rtrimhigh vdd trimhigh 1k
xref vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en vbp vbc serstep_ref
cvbp vbp 0 60f
cvbc vbc 0 60f

* input of 15 units, stepped by 0, 0.5, 0.75, 1, 1.25 and 1.5 units in the s2 phase of each cycle
* 50 meg across the source stands for the output impedance of 15 array units
iinput vdd source pwl(0u 15u 5.4u 15u 5.4002u 15u 10.4u 15u 10.4002u 15u 15.6u 15u
+ 15.6002u 15.5u 20.6u 15.5u 20.6002u 15u 25.8u 15u 25.8002u 15.75u 30.8u 15.75u
+ 30.8002u 15u 36u 15u 36.0002u 16u 41u 16u 41.0002u 15u 46.2u 15u
+ 46.2002u 16.25u 51.2u 16.25u 51.2002u 15u 56.4u 15u 56.4002u 16.5u)
rsource vdd source 50meg
vinput source iin 0
ciin iin 0 20f

* sequence: s1 closed 5 us (settle and down gate), s2 0.1 us after s1 opens, step 0.1 us later,
* 1 us settle and a 4 us up gate, s1 closing again as s2 opens
vsten sten_source 0 pwl(0 0 0.2u 0 0.2002u {vdd})
rsten sten_source sten 1k
vs1 s1_source 0 pwl(0u 0 0.2u 0 0.2002u {vdd} 5.2u {vdd} 5.2002u 0 10.4u 0
+ 10.4002u {vdd} 15.4u {vdd} 15.4002u 0 20.6u 0 20.6002u {vdd} 25.6u {vdd}
+ 25.6002u 0 30.8u 0 30.8002u {vdd} 35.8u {vdd} 35.8002u 0 41u 0
+ 41.0002u {vdd} 46u {vdd} 46.0002u 0 51.2u 0 51.2002u {vdd} 56.2u {vdd}
+ 56.2002u 0)
rs1 s1_source s1 1k
vs2 s2_source 0 pwl(0u 0 5.3u 0 5.3002u {vdd} 10.4u {vdd} 10.4002u 0 15.5u 0
+ 15.5002u {vdd} 20.6u {vdd} 20.6002u 0 25.7u 0 25.7002u {vdd} 30.8u {vdd}
+ 30.8002u 0 35.9u 0 35.9002u {vdd} 41u {vdd} 41.0002u 0 46.1u 0
+ 46.1002u {vdd} 51.2u {vdd} 51.2002u 0 56.3u 0 56.3002u {vdd})
rs2 s2_source s2 1k
rbe0 0 be0 1k
rbe1 0 be1 1k

xsd vdd 0 vbp vbc iin s1 s2 be0 be1 sten iico serstep_sd

* next stage: a pmos diode like the ico's input
vload vdd loadsource 0
xload iico iico loadsource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ciico iico 0 100f

.control
set num_threads=1
save i(vload) i(vinput) v(iin) v(iico)
tran 5n 61.4u

meas tran down0 avg i(vload) from=1.2u to=5.2u
meas tran up0 avg i(vload) from=6.4u to=10.4u
meas tran indown0 avg i(vinput) from=1.2u to=5.2u
meas tran inup0 avg i(vinput) from=6.4u to=10.4u
meas tran down1 avg i(vload) from=11.4u to=15.4u
meas tran up1 avg i(vload) from=16.6u to=20.6u
meas tran indown1 avg i(vinput) from=11.4u to=15.4u
meas tran inup1 avg i(vinput) from=16.6u to=20.6u
meas tran down2 avg i(vload) from=21.6u to=25.6u
meas tran up2 avg i(vload) from=26.8u to=30.8u
meas tran indown2 avg i(vinput) from=21.6u to=25.6u
meas tran inup2 avg i(vinput) from=26.8u to=30.8u
meas tran down3 avg i(vload) from=31.8u to=35.8u
meas tran up3 avg i(vload) from=37u to=41u
meas tran indown3 avg i(vinput) from=31.8u to=35.8u
meas tran inup3 avg i(vinput) from=37u to=41u
meas tran down4 avg i(vload) from=42u to=46u
meas tran up4 avg i(vload) from=47.2u to=51.2u
meas tran indown4 avg i(vinput) from=42u to=46u
meas tran inup4 avg i(vinput) from=47.2u to=51.2u
meas tran down5 avg i(vload) from=52.2u to=56.2u
meas tran up5 avg i(vload) from=57.4u to=61.4u
meas tran indown5 avg i(vinput) from=52.2u to=56.2u
meas tran inup5 avg i(vinput) from=57.4u to=61.4u

* net step of each cycle over the zero-step cycle, as the counter takes it
let outstep = vector(5)
let instep = vector(5)
let outstep[0] = (up1 - down1) - (up0 - down0)
let outstep[1] = (up2 - down2) - (up0 - down0)
let outstep[2] = (up3 - down3) - (up0 - down0)
let outstep[3] = (up4 - down4) - (up0 - down0)
let outstep[4] = (up5 - down5) - (up0 - down0)
let instep[0] = (inup1 - indown1) - (inup0 - indown0)
let instep[1] = (inup2 - indown2) - (inup0 - indown0)
let instep[2] = (inup3 - indown3) - (inup0 - indown0)
let instep[3] = (inup4 - indown4) - (inup0 - indown0)
let instep[4] = (inup5 - indown5) - (inup0 - indown0)
let outmean = mean(outstep)
let inmean = mean(instep)
let error = (outstep / outmean - instep / inmean) * inmean / 1u
let gain = outmean / inmean
echo "sd_gain = $&gain"
let index = 0
while index < 5
  let stepin = instep[index] / 1u
  let stepout = outstep[index] / 1u
  let stepdiff = abs(error[index])
  echo "input_step_lsb = $&stepin"
  echo "output_step_ua = $&stepout"
  echo "step_error_lsb = $&stepdiff"
  let index = index + 1
end
.endc
.end
