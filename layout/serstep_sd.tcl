# a copy saved by an earlier run would be loaded with stale instances, so start from nothing
file delete -force serstep_sd.mag
load serstep_sd -force
snap internal
drc off

# all coordinates in magic internal units (5 nm)
set lane 160
set margin 300
set tracks {vdd vbp vbc ib0s ib0c ib1s ib1c ib2s ib2c cbs cbc isubs be0b be1b s1b stenb be0 be1 s1 sten iico dif s2 iin vcasc m3d m2d m1d vss g1}
set ports {vdd vss vbp vbc iin s1 s2 be0 be1 sten iico}
set risers {}
set reach {}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {type x y {along x}} {
    set ex [expr {$along eq "x" ? 44 : 32}]
    set ey [expr {$along eq "x" ? 32 : 44}]
    switch $type {
        via1 { rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
               rect metal2 [expr {$x - 44}] [expr {$y - 32}] [expr {$x + 44}] [expr {$y + 32}]
               set half 32 }
        via2 { rect metal2 [expr {$x - 50}] [expr {$y - 40}] [expr {$x + 50}] [expr {$y + 40}]
               rect metal3 [expr {$x - 46}] [expr {$y - 46}] [expr {$x + 46}] [expr {$y + 46}]
               set half 40 }
        via3 { rect metal3 [expr {$x - 46}] [expr {$y - 46}] [expr {$x + 46}] [expr {$y + 46}]
               rect metal4 [expr {$x - 46}] [expr {$y - 46}] [expr {$x + 46}] [expr {$y + 46}]
               set half 40 }
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc trackY {net} {
    set index [lsearch -exact [lreverse $::tracks] $net]
    if {$index < 0} { error "no track for $net" }
    return [expr {120 + $index * 180}]
}

# a lane is free when no met3 riser lies within one lane pitch over an overlapping height
proc free {x ylo yhi} {
    foreach r $::risers {
        lassign $r rx rlo rhi
        if {abs($rx - $x) < $::lane && $rlo < $yhi + 80 && $rhi > $ylo - 80} { return 0 }
    }
    return 1
}

# met3 riser from a via stack at (x, y) to the net's track; the script stops if the lane is taken or out of lo..hi
proc riser {net x y lo hi} {
    set yt [trackY $net]
    set ylo [expr {min($y,$yt) - 40}]
    set yhi [expr {max($y,$yt) + 40}]
    if {$x < $lo || $x > $hi || ![free $x $ylo $yhi]} { error "riser of $net at $x clashes or leaves $lo..$hi" }
    lappend ::risers [list $x $ylo $yhi]
    rect metal3 [expr {$x - 40}] $ylo [expr {$x + 40}] $yhi
    via via2 $x $yt
    via via2 $x $y
    dict lappend ::reach $net $x
    return $x
}

# one kit transistor with its guard ring, gate side on the row line (flip: gate side down)
proc mos {name type w l nf x rowy flip terms {dummy 0} {offset 0} {lanes {-160 0 160}}} {
    set pmos [string match p* $type]
    box values $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 botc 0 viagt 100
    select cell $name
    lassign [select bbox] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0 - 106}]
    set height [expr {$by1 - $by0 - 106}]
    if {$flip} {
        move to [expr {$x - 53}] [expr {$rowy - 53}]
        upsidedown
        set s -1
        set top $rowy
        set bottom [expr {$rowy + $height}]
    } else {
        move to [expr {$x - 53}] [expr {$rowy - $height - 53}]
        set s 1
        set top $rowy
        set bottom [expr {$rowy - $height}]
    }
    select clear
    set xc [expr {$x + $width / 2}]
    set xl [expr {$xc + $offset}]
    set yt [expr {$top - $s * ($pmos ? 167 : 157)}]
    set yb [expr {$bottom + $s * 95}]
    set ym [expr {($yt + $yb) / 2}]
    set gb0 [expr {$yt + $s * ($pmos ? 41 : 32)}]
    set gb1 [expr {$gb0 + $s * 72}]
    set gy [expr {($gb0 + $gb1) / 2}]
    set sb0 [expr {$bottom - $s * 30}]
    set sb1 [expr {$bottom - $s * 102}]
    set sy [expr {($sb0 + $sb1) / 2}]
    set pitch [expr {round(($l + 0.29) * 200)}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {round($xc + ($i - $nf / 2.0) * $pitch)}]
    }
    set lo [expr {$x - $::margin}]
    set hi [expr {$x + $width + $::margin}]
    set gx0 [expr {min([lindex $strips 0] + 33, $xc - 40)}]
    set gx1 [expr {max([lindex $strips end] - 33, $xc + 40)}]

    # sources down to the source bar, drains joined on metal2 at mid height
    set sx0 [lindex $strips 0]
    set sx1 $sx0
    set dx {}
    set i 0
    foreach sx $strips {
        if {$dummy || $i % 2 == 0} {
            rect metal1 [expr {$sx - 23}] $yb [expr {$sx + 23}] $sy
            set sx1 $sx
        } else {
            via via1 $sx $ym y
            lappend dx $sx
        }
        incr i
    }
    if {$dummy} {
        rect metal1 $gx0 $gb0 $gx1 [expr {$top + $s * 23}]
        set xs [riser vss $xl $sy $lo $hi]
        rect metal1 [expr {min($sx0, $xs) - 32}] $sb0 [expr {max($sx1, $xs) + 32}] $sb1
        via via1 $xs $sy
        return [expr {$x + $width}]
    }
    lassign $terms nd ng ns
    lassign $lanes lg ld ls
    set gx [riser $ng [expr {$xl + $lg}] $gy $lo $hi]
    rect metal1 [expr {min($gx0, $gx - 32)}] $gb0 [expr {max($gx1, $gx + 32)}] $gb1
    via via1 $gx $gy
    set xd [riser $nd [expr {$xl + $ld}] $ym $lo $hi]
    rect metal2 [expr {min([lindex $dx 0], $xd) - 40}] [expr {$ym - 32}] [expr {max([lindex $dx end], $xd) + 40}] [expr {$ym + 32}]
    set xs [riser $ns [expr {$xl + $ls}] $sy $lo $hi]
    rect metal1 [expr {min($sx0, $xs) - 32}] $sb0 [expr {max($sx1, $xs) + 32}] $sb1
    via via1 $xs $sy
    return [expr {$x + $width}]
}

# body rail along the ring tops of a row, taken to its track at the right end
proc rail {net x0 x1 rowy flip} {
    set s [expr {$flip ? -1 : 1}]
    rect metal1 $x0 [expr {$rowy - 23}] $x1 [expr {$rowy + 23}]
    set y [expr {$rowy + $s * 9}]
    set xr [riser $net [expr {$x1 - 32}] $y $x0 [expr {$x1 + 2000}]]
    rect metal1 [expr {$x1 - 64}] [expr {$rowy - 23}] [expr {$xr + 32}] [expr {$rowy + 23}]
    rect metal1 [expr {$xr - 32}] [expr {$y - 32}] [expr {$xr + 32}] [expr {$y + 32}]
    via via1 $xr $y
}

set channel [expr {120 + [llength $tracks] * 180}]
set n1 -400
set n2 -2700
set p1 [expr {$channel + 400}]
set p2 [expr {$p1 + 1700}]
set p3 [expr {$p2 + 1700}]

# common centroid: cascodes over their mirror devices, a b c c b a, dummies at both ends;
# m2 and m3 units are 15 um fingers of 6 um, so their columns are wider and the cascode sits
# at the same place from the column's centre as in an m1 column
set units {dummy m1 m2 m3 m3 m2 m1 dummy}
set drains {m1 iin m2 dif m3 iico}
set suffix {m1 a m2 a m3 a}
set size {dummy {7.5 3 1784} m1 {7.5 3 1784} m2 {15 6 3284} m3 {15 6 3284}}
set xm 0
foreach unit $units {
    lassign [dict get $size $unit] wf lf column
    set xcasc [expr {$xm + ($column - 1784) / 2 + 500}]
    if {$unit eq "dummy"} {
        mos dummym$xm nfet_01v8_lvt $wf $lf 2 $xm $n2 0 {} 1 -560
        mos dummyc$xm nfet_01v8_lvt 7.5 0.5 2 $xcasc $n1 0 {} 1
    } else {
        set part [dict get $suffix $unit]
        dict set suffix $unit b
        set gate [expr {$unit eq "m1" ? "g1" : "dif"}]
        mos x$unit$part nfet_01v8_lvt $wf $lf 2 $xm $n2 0 [list ${unit}d $gate vss] 0 -560 {-160 160 0}
        mos x${unit}c$part nfet_01v8_lvt 7.5 0.5 2 $xcasc $n1 0 [list [dict get $drains $unit] vcasc ${unit}d]
    }
    set xm [expr {$xm + $column}]
}
set ccend $xm
rail vss -100 $ccend $n2 0

# s1 and its dummy beside the memory gate, s2 at the far end, away from g1
# the gate-to-g1 wiring of the dummy extracts at 0.60 ff against 0.46 ff for s1, so the edges leave about
# 0.25 fc on g1 at each opening (0.02 lsb), which the baseline removes with the injection
set x [expr {$ccend + 200}]
foreach {name type w l terms lanes} {
    xs1 nfet_01v8_lvt 1 0.5 {iin s1 g1} {0 320 -160}
    xs1d nfet_01v8_lvt 0.5 0.5 {g1 s1b g1} {480 -160 0}
    xcbd nfet_01v8_lvt 0.5 4 {vcasc vcasc vss} {-160 0 160}
    xcboff nfet_01v8 0.42 0.15 {vcasc stenb vss} {-160 0 160}
    xiinoff nfet_01v8 0.42 0.15 {iin stenb vss} {-160 0 160}
    xs1invn nfet_01v8 0.42 0.15 {s1b s1 vss} {-160 0 160}
    xbe0invn nfet_01v8 0.42 0.15 {be0b be0 vss} {-160 0 160}
    xbe1invn nfet_01v8 0.42 0.15 {be1b be1 vss} {-160 0 160}
    xsteninvn nfet_01v8 0.42 0.15 {stenb sten vss} {-160 0 160}
    xs2 nfet_01v8_lvt 2 0.5 {iin s2 dif} {-160 0 160}
} {
    set x [expr {[mos $name $type $w $l 1 $x $n1 0 $terms 0 0 $lanes] + 560}]
}
rail vss -100 $x $n1 0

# hold capacitor below the small nmos: bottom plate (metal3) to vss, top plate (metal4) to g1
set capx [expr {$ccend + 400}]
set capy [expr {$n1 - 1800 - 7040}]
box values $capx $capy $capx $capy
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1 w 16 l 16 nx 2 ny 2
select cell xc1
lassign [select bbox] cx0 cy0 cx1 cy1
select clear
set ctop $cy1
set stub [expr {$cx0 + 3692 + 1760}]
set gy [expr {$ctop + 320}]
set gx [riser g1 $stub $gy $stub [expr {$stub + 3000}]]
rect metal4 [expr {$stub - 52}] [expr {$ctop - 100}] [expr {$stub + 52}] [expr {$gy + 40}]
set stubleft [expr {$cx0 + 3692 - 2052}]
rect metal4 [expr {$stubleft - 52}] [expr {$ctop - 100}] [expr {$stubleft + 52}] [expr {$gy + 40}]
rect metal4 [expr {$stubleft - 52}] [expr {$gy - 40}] [expr {max($stub, $gx) + 40}] [expr {$gy + 40}]
via via3 $gx $gy
set vx [expr {$cx0 + 960}]
riser vss $vx [expr {$ctop - 100}] $vx [expr {$vx + 1000}]
set vx [expr {$cx0 + 3692 + 2760}]
riser vss $vx [expr {$ctop - 100}] $vx [expr {$vx + 600}]

# pmos rows, gate side down to the channel
set x 0
foreach {name type w l nf terms} {
    xib2s pfet_01v8 4 8 15 {ib2s vbp vdd}
    xib2c pfet_01v8_lvt 4 1 15 {ib2c vbc ib2s}
    xib2w pfet_01v8_lvt 2 0.5 1 {dif stenb ib2c}
} {
    set x [expr {[mos $name $type $w $l $nf $x $p1 1 $terms] + 500}]
}
rail vdd -100 $x $p1 1
set x 0
foreach {name type w l nf terms} {
    xib1s pfet_01v8 4 8 4 {ib1s vbp vdd}
    xib1c pfet_01v8_lvt 4 1 4 {ib1c vbc ib1s}
    xib1w pfet_01v8_lvt 2 0.5 1 {iin be1b ib1c}
    xisubs pfet_01v8 4 8 11 {isubs vbp vdd}
    xisubw pfet_01v8_lvt 2 0.5 1 {iico stenb isubs}
} {
    set x [expr {[mos $name $type $w $l $nf $x $p2 1 $terms] + 500}]
}
rail vdd -100 $x $p2 1
set x 0
set margin 600
foreach {name type w l nf terms lanes} {
    xs1invp pfet_01v8 0.84 0.15 1 {s1b s1 vdd} {-160 0 160}
    xbe0invp pfet_01v8 0.84 0.15 1 {be0b be0 vdd} {-160 0 160}
    xbe1invp pfet_01v8 0.84 0.15 1 {be1b be1 vdd} {160 320 480}
    xsteninvp pfet_01v8 0.84 0.15 1 {stenb sten vdd} {-160 0 160}
    xib0s pfet_01v8 4 8 8 {ib0s vbp vdd} {-160 0 160}
    xib0c pfet_01v8_lvt 4 1 8 {ib0c vbc ib0s} {-160 0 160}
    xib0w pfet_01v8_lvt 2 0.5 1 {iin be0b ib0c} {-160 -320 160}
    xcbs pfet_01v8 4 8 2 {cbs vbp vdd} {-320 480 640}
    xcbc pfet_01v8_lvt 4 1 2 {cbc vbc cbs} {-160 0 160}
    xcbw pfet_01v8_lvt 2 0.5 1 {vcasc stenb cbc} {-160 0 160}
} {
    set x [expr {[mos $name $type $w $l $nf $x $p3 1 $terms 0 0 $lanes] + 1400}]
}
rail vdd -100 $x $p3 1

# channel tracks on metal2, ports labelled at their left ends
foreach net $tracks {
    if {![dict exists $reach $net]} { continue }
    set xs [dict get $reach $net]
    set y [trackY $net]
    set x0 [expr {min(-600, [tcl::mathfunc::min {*}$xs]) - 60}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 60}]
    rect metal2 $x0 [expr {$y - 40}] $x1 [expr {$y + 40}]
    if {[lsearch -exact $ports $net] >= 0} {
        box values $x0 [expr {$y - 40}] [expr {$x0 + 160}] [expr {$y + 40}]
        label $net c metal2
        port make
    }
}

select top cell
drc on
drc check
drc catchup
puts "drc count: [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) [lrange $boxes 0 3]" }
save serstep_sd
gds write serstep_sd.gds
quit -noprompt
