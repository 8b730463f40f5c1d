# a copy saved by an earlier run would be loaded with stale instances, so start from nothing
file delete -force serstep_array.mag
load serstep_array -force
snap internal
drc off

# all coordinates in magic internal units (5 nm)
set pitchx 1000
set pitchy 1900

# latin square, row 0 at the bottom: every group has one unit in every row and every column and is
# symmetric about the centre (b0 and the spare mirror each other); chosen by the saddle and corner
# hot-spot cases of the gradient bench
set square {
    {t9 t4 t1 t8 t3 t10 t6 t13 t5 b2 t11 t0 t2 t14 t12 t7}
    {t12 t7 t0 t11 t14 t2 t5 b1 t6 t13 t8 t1 t10 t3 t9 t4}
    {b3 t5 t10 t3 t8 t1 t7 t12 t4 t9 t14 t2 t0 t11 t13 t6}
    {t13 t6 t2 t14 t11 t0 t4 t9 t7 t12 t3 t10 t1 t8 b3 t5}
    {t14 t0 t7 t13 t12 t6 t10 t8 t2 t11 b3 t4 t5 t9 t3 t1}
    {t3 t1 t4 spare t9 t5 t2 t11 t10 t8 t13 t7 t6 t12 t14 t0}
    {t2 t11 t13 t7 t6 t12 t3 t1 t14 t0 t4 b3 t9 t5 t10 t8}
    {t10 t8 b2 t4 t5 t9 t14 t0 t3 t1 t7 t13 t12 t6 t2 t11}
    {t11 t2 t6 t12 t13 t7 t1 t3 t0 t14 t9 t5 t4 b2 t8 t10}
    {t8 t10 t5 t9 b3 t4 t0 t14 t1 t3 t12 t6 t7 t13 t11 t2}
    {t0 t14 t12 t6 t7 t13 t8 t10 t11 t2 t5 t9 b0 t4 t1 t3}
    {t1 t3 t9 t5 t4 b3 t11 t2 t8 t10 t6 t12 t13 t7 t0 t14}
    {t5 b3 t8 t1 t10 t3 t12 t7 t9 t4 t0 t11 t14 t2 t6 t13}
    {t6 t13 t11 t0 t2 t14 t9 t4 t12 t7 t1 t8 t3 t10 t5 b3}
    {t4 t9 t3 t10 t1 t8 t13 t6 b1 t5 t2 t14 t11 t0 t7 t12}
    {t7 t12 t14 t2 t0 t11 b2 t5 t13 t6 t10 t3 t8 t1 t4 t9}
}

set segments {t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b3 b2 b1 b0}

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

proc column_x {c} { return [expr {$c * $::pitchx}] }
proc row_y {r} { return [expr {$r * $::pitchy}] }

# drain track k of a row: 16 per row at the second-metal via pitch, the lowest clear of the vdd rail
proc track_y {r k} { return [expr {[row_y $r] - 746 + 100 * $k}] }

# bus of each segment over the matrix on metal3
proc bus_x {net} {
    set j [lsearch -exact $::segments $net]
    if {$j < 0} { error "no bus for $net" }
    return [expr {400 + 800 * $j}]
}

# unit source turned so that its length runs across the rows: drain strip on top, source strip below
proc unit {name c r} {
    set x [column_x $c]
    set y [row_y $r]
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w 4 l 8 nf 1 guard 0 topc 0 botc 0
    select cell $name
    clockwise 90
    move to [expr {$x - 462}] [expr {$y - 894}]
    select clear
}

# drain joined to the source strip: ring dummies and the spare unit
proc tie_drain {c r} {
    set x [column_x $c]
    set y [row_y $r]
    rect metal1 [expr {$x - 26}] [expr {$y - 830}] [expr {$x + 26}] [expr {$y + 830}]
}

# check the square and write the placement table
set table [open ../serstep_array_placement.csv w]
puts $table "group,row,column"
set thermometer {t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14}
if {[llength $square] != 16} { error "the square has [llength $square] rows" }
for {set r 0} {$r < 16} {incr r} {
    set line [lindex $square $r]
    if {[llength $line] != 16} { error "row $r of the square has [llength $line] units" }
    set seen {}
    for {set c 0} {$c < 16} {incr c} {
        set name [lindex $line $c]
        set group [expr {$name in $thermometer ? $name : "binary"}]
        if {$group eq "binary" && $name ni {b3 b2 b1 b0 spare}} { error "unknown unit $name at row $r column $c" }
        if {$group in $seen} { error "group $group twice in row $r" }
        lappend seen $group
        dict lappend columns $c $group
        dict incr count $name
        puts $table "$name,$r,$c"
    }
}
close $table
dict for {c list} $columns {
    if {[llength [lsort -unique $list]] != 16} { error "a group repeats in column $c" }
}
foreach {name units} {b3 8 b2 4 b1 2 b0 1 spare 1} {
    if {[dict get $count $name] != $units} { error "$name has [dict get $count $name] units, not $units" }
}

# units, ring of dummies around the square
for {set r -1} {$r <= 16} {incr r} {
    for {set c -1} {$c <= 16} {incr c} {
        set inside [expr {$r >= 0 && $r < 16 && $c >= 0 && $c < 16}]
        set index [expr {($r + 1) * 18 + $c + 1}]
        unit xunit$index $c $r
        if {!$inside} {
            tie_drain $c $r
            continue
        }
        set name [lindex $square $r $c]
        if {$name eq "spare"} {
            tie_drain $c $r
            set spare_row $r
            continue
        }
        set k [expr {$name in $thermometer ? [string range $name 1 end] : 15}]
        set x [column_x $c]
        set yt [track_y $r $k]
        rect metal1 [expr {$x - 44}] [expr {$yt - 32}] [expr {$x + 44}] [expr {[row_y $r] + 852}]
        via via1 $x $yt
        via via2 [bus_x $name] $yt
        dict lappend landings $name $yt
    }
}

# drain tracks over every unit of a row
set left [expr {[column_x -1] - 400}]
set right [expr {[column_x 16] + 400}]
for {set r 0} {$r < 16} {incr r} {
    for {set k 0} {$k < 16} {incr k} {
        if {$k == 15 && $r == $spare_row} { continue }
        set y [track_y $r $k]
        rect metal2 $left [expr {$y - 32}] $right [expr {$y + 32}]
    }
}

# gate poly joined along each row, contacted at the left end
set ring_left [expr {[column_x -1] - 1100}]
set ring_right [expr {[column_x 16] + 1100}]
set ring_bottom [expr {[row_y -1] - 1300}]
set ring_top [expr {[row_y 16] + 1300}]
set contact_x -1803
for {set r -1} {$r <= 16} {incr r} {
    set y [row_y $r]
    for {set c -1} {$c < 16} {incr c} {
        rect poly [expr {[column_x $c] + 410}] [expr {$y - 800}] [expr {[column_x [expr {$c + 1}]] - 410}] [expr {$y + 800}]
    }
    rect poly [expr {$contact_x - 57}] [expr {$y - 800}] [expr {[column_x -1] - 410}] [expr {$y + 800}]
    rect polycont [expr {$contact_x - 17}] [expr {$y - 700}] [expr {$contact_x + 17}] [expr {$y + 700}]
    rect locali [expr {$contact_x - 23}] [expr {$y - 716}] [expr {$contact_x + 23}] [expr {$y + 716}]
    rect viali [expr {$contact_x - 17}] [expr {$y - 700}] [expr {$contact_x + 17}] [expr {$y + 700}]
    rect metal1 [expr {$contact_x - 29}] [expr {$y - 722}] [expr {$contact_x + 29}] [expr {$y + 722}]
    if {$r < 0 || $r > 15} {
        # dummy rows off, gate on vdd
        rect metal1 [expr {$ring_left - 17}] [expr {$y - 200}] [expr {$contact_x + 29}] [expr {$y + 200}]
    } else {
        via via1 $contact_x $y y
    }

    # vdd rail along the source strips, into the ring on both sides
    rect metal1 [expr {$ring_left - 17}] [expr {$y - 852}] [expr {$ring_right + 17}] [expr {$y - 806}]
}
rect metal2 [expr {$contact_x - 40}] [expr {$ring_bottom - 200}] [expr {$contact_x + 40}] [expr {[row_y 15] + 44}]
box values [expr {$contact_x - 40}] [expr {$ring_bottom - 200}] [expr {$contact_x + 40}] [expr {$ring_bottom - 40}]
label vbp c metal2
port make

# tap ring and well
proc ring {x0 y0 x1 y1} {
    foreach {layer grow} {nsubdiff 0 locali 0 metal1 6} {
        rect $layer [expr {$x0 - 34 - $grow}] [expr {$y0 - 34 - $grow}] [expr {$x1 + 34 + $grow}] [expr {$y0 + $grow}]
        rect $layer [expr {$x0 - 34 - $grow}] [expr {$y1 - $grow}] [expr {$x1 + 34 + $grow}] [expr {$y1 + 34 + $grow}]
        rect $layer [expr {$x0 - 34 - $grow}] [expr {$y0 - 34 - $grow}] [expr {$x0 + $grow}] [expr {$y1 + 34 + $grow}]
        rect $layer [expr {$x1 - $grow}] [expr {$y0 - 34 - $grow}] [expr {$x1 + 34 + $grow}] [expr {$y1 + 34 + $grow}]
    }
    foreach layer {nsubdiffcont viali} {
        rect $layer [expr {$x0 + 100}] [expr {$y0 - 34}] [expr {$x1 - 100}] $y0
        rect $layer [expr {$x0 + 100}] $y1 [expr {$x1 - 100}] [expr {$y1 + 34}]
        rect $layer [expr {$x0 - 34}] [expr {$y0 + 100}] $x0 [expr {$y1 - 100}]
        rect $layer $x1 [expr {$y0 + 100}] [expr {$x1 + 34}] [expr {$y1 - 100}]
    }
}
ring $ring_left $ring_bottom $ring_right $ring_top

# tap strips between the rows keep every unit within the latch-up distance of a tap
for {set r -1} {$r < 16} {incr r} {
    set y [expr {[row_y $r] + 950}]
    foreach {layer grow} {nsubdiff 0 locali 0 metal1 6} {
        rect $layer $ring_left [expr {$y - 17 - $grow}] $ring_right [expr {$y + 17 + $grow}]
    }
    foreach layer {nsubdiffcont viali} {
        rect $layer [expr {$ring_left + 100}] [expr {$y - 17}] [expr {$ring_right - 100}] [expr {$y + 17}]
    }
}
rect nwell [expr {$ring_left - 80}] [expr {$ring_bottom - 80}] [expr {$ring_right + 80}] [expr {$ring_top + 80}]


# edge: one slice a segment below the matrix, each with its cascode, switch pair and driver in a row
# under a channel of its own nets; shared nets run on metal4 lanes down through every slice
# the iop lane runs left of the switches, clear of every gate, and the ion lane between them, over
# the gp track and a gn track drawn out to meet it: a gate wire that one output couples to in every
# slice alike would not cancel at the major carry, where 16 units move against 15
set lane 160
set margin 300
set risers {}
set globals {vbc iop ion vdd vss}
set lanes4 {}

proc free {x ylo yhi} {
    foreach r $::risers {
        lassign $r rx rlo rhi
        if {abs($rx - $x) < $::lane && $rlo < $yhi + 80 && $rhi > $ylo - 80} { return 0 }
    }
    return 1
}

proc claim {x ylo yhi what} {
    if {![free $x $ylo $yhi]} { error "$what at $x clashes with a riser" }
    lappend ::risers [list $x $ylo $yhi]
}

# a shared net drops from its metal4 lane through a via stack onto the terminal
proc stack {net x y bottom} {
    claim $x [expr {$y - 46}] [expr {$y + 46}] "stack of $net"
    if {$bottom eq "metal1"} { via via1 $x $y }
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    dict lappend ::lanes4 $net $x
}

# a slice net rises on metal3 to its channel track
proc riser {net x y} {
    set yt [dict get $::track $net]
    set ylo [expr {min($y,$yt) - 40}]
    set yhi [expr {max($y,$yt) + 40}]
    claim $x $ylo $yhi "riser of $net"
    rect metal3 [expr {$x - 40}] $ylo [expr {$x + 40}] $yhi
    via via2 $x $yt
    via via2 $x $y
    dict lappend ::reach $net $x
}

proc connect {net x y bottom} {
    if {$net in $::globals} {
        stack $net $x $y $bottom
    } else {
        if {$bottom eq "metal1"} { via via1 $x $y }
        riser $net $x $y
    }
}

# one kit transistor with its guard ring, gate side up on the row line; lanes from its left edge
proc mos {name type w l nf x rowy terms lanes} {
    set pmos [string match p* $type]
    box values $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 botc 0 viagt 100
    select cell $name
    lassign [select bbox] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0 - 106}]
    set height [expr {$by1 - $by0 - 106}]
    move to [expr {$x - 53}] [expr {$rowy - $height - 53}]
    select clear
    set top $rowy
    set bottom [expr {$rowy - $height}]
    set xc [expr {$x + $width / 2}]
    set yt [expr {$top - ($pmos ? 167 : 157)}]
    set yb [expr {$bottom + 95}]
    set ym [expr {($yt + $yb) / 2}]
    set gb0 [expr {$yt + ($pmos ? 41 : 32)}]
    set gb1 [expr {$gb0 + 72}]
    set gy [expr {($gb0 + $gb1) / 2}]
    set sb0 [expr {$bottom - 30}]
    set sb1 [expr {$bottom - 102}]
    set sy [expr {($sb0 + $sb1) / 2}]
    set pitch [expr {round(($l + 0.29) * 200)}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {round($xc + ($i - $nf / 2.0) * $pitch)}]
    }
    set gx0 [expr {min([lindex $strips 0] + 33, $xc - 40)}]
    set gx1 [expr {max([lindex $strips end] - 33, $xc + 40)}]

    # sources down to the source bar, drains joined on metal2 at mid height
    set dx {}
    set sx0 [lindex $strips 0]
    set sx1 $sx0
    set i 0
    foreach sx $strips {
        if {$i % 2 == 0} {
            rect metal1 [expr {$sx - 23}] $yb [expr {$sx + 23}] $sy
            set sx1 $sx
        } else {
            via via1 $sx $ym y
            lappend dx $sx
        }
        incr i
    }
    lassign $terms nd ng ns
    lassign $lanes lg ld ls
    set gx [expr {$x + $lg}]
    set xd [expr {$x + $ld}]
    set xs [expr {$x + $ls}]
    foreach lx [list $gx $xd $xs] {
        if {$lx < $x - $::margin || $lx > $x + $width + $::margin} { error "lane $lx of $name leaves the device" }
    }
    rect metal1 [expr {min($gx0, $gx - 44)}] $gb0 [expr {max($gx1, $gx + 44)}] $gb1
    connect $ng $gx $gy metal1
    rect metal2 [expr {min([lindex $dx 0], $xd) - 44}] [expr {$ym - 32}] [expr {max([lindex $dx end], $xd) + 44}] [expr {$ym + 32}]
    connect $nd $xd $ym metal2
    rect metal1 [expr {min($sx0, $xs) - 44}] $sb0 [expr {max($sx1, $xs) + 44}] $sb1
    connect $ns $xs $sy metal1
    return [expr {$x + $width}]
}

# body rail along the ring tops, dropped from its metal4 lane in a gap
proc rail {net x0 x1 rowy xs} {
    rect metal1 $x0 [expr {$rowy - 23}] $x1 [expr {$rowy + 23}]
    rect metal1 [expr {$x1 - 60}] [expr {$rowy - 23}] [expr {$xs + 44}] [expr {$rowy + 23}]
    stack $net $xs $rowy metal1
}

# slice columns from the widest, the thermometer slice
set slice_nets {src mid gp gn sel}
set slice_pitch 2500
set channel_top [expr {$ring_bottom - 3000}]
set column_cascode 600
set column_p [expr {$column_cascode + 4356 + 500}]
set column_n [expr {$column_p + 2276 + 500}]
set column_inv1p [expr {$column_n + 2276 + 560}]
set column_inv2p [expr {$column_inv1p + 316 + 900}]
set column_prail [expr {$column_inv2p + 316 + 400}]
set column_inv1n [expr {$column_prail + 600}]
set nfet_pitch 560
set column_inv2n [expr {$column_inv1n + 4 * $nfet_pitch + 400}]
set column_nrail [expr {$column_inv2n + 4 * $nfet_pitch + 100}]
set edge_right [expr {$column_nrail + 800}]

set s 0
foreach net $segments {
    set class [expr {[string match t* $net] ? "t" : $net}]
    set n [dict get {t 16 b3 8 b2 4 b1 2 b0 1} $class]
    lassign [dict get {t {3.75 4 1.9} b3 {2.9 3 1.1} b2 {2.85 2 0.7} b1 {2.1 2 0.52} b0 {3.36 1 0.42}} $class] wn nfn wp
    set top [expr {$channel_top - $s * $slice_pitch}]
    set track {}
    set reach {}
    set i 0
    foreach local $slice_nets {
        dict set track $local [expr {$top - 60 - $i * 150}]
        incr i
    }
    set rowy [expr {$top - 60 - 4 * 150 - 400}]
    mos xcas$s pfet_01v8_lvt 4 1 $n $column_cascode $rowy {mid vbc src} {420 260 100}
    mos xswp$s pfet_01v8_lvt 2 0.35 $n $column_p $rowy {iop gp mid} {420 -200 100}
    mos xswn$s pfet_01v8_lvt 2 0.35 $n $column_n $rowy {ion gn mid} {420 -250 100}
    mos xinv1p$s pfet_01v8 $wp 0.15 1 $column_inv1p $rowy {gp sel vdd} {-2 158 318}
    mos xinv2p$s pfet_01v8 $wp 0.15 1 $column_inv2p $rowy {gn gp vdd} {-2 158 318}
    rail vdd [expr {$column_cascode - 100}] [expr {$column_inv2p + 400}] $rowy $column_prail
    # the kit generator staggers the gate contacts of short fingers, so the pull-downs are single fingers side by side
    for {set i 0} {$i < $nfn} {incr i} {
        mos xinv1n${s}_$i nfet_01v8 $wn 0.15 1 [expr {$column_inv1n + $i * $nfet_pitch}] $rowy {gp sel vss} {-2 158 318}
        mos xinv2n${s}_$i nfet_01v8 $wn 0.15 1 [expr {$column_inv2n + $i * $nfet_pitch}] $rowy {gn gp vss} {-2 158 318}
    }
    rail vss [expr {$column_inv1n - 100}] [expr {$column_inv2n + 400}] $rowy $column_nrail

    # channel tracks; the select input is a port at the right edge
    foreach local $slice_nets {
        set y [dict get $track $local]
        set xs [dict get $reach $local]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 60}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 60}]
        if {$local eq "sel"} {
            set x1 $edge_right
            rect metal2 $x0 [expr {$y - 40}] $x1 [expr {$y + 40}]
            box values [expr {$x1 - 160}] [expr {$y - 40}] $x1 [expr {$y + 40}]
            label $net c metal2
            port make
        } elseif {$local eq "gn"} {
            rect metal2 [expr {min($x0, $column_n - 400)}] [expr {$y - 40}] $x1 [expr {$y + 40}]
        } elseif {$local eq "src"} {
            dict set source_track $net $y
            dict set source_reach $net $x1
        } else {
            rect metal2 $x0 [expr {$y - 40}] $x1 [expr {$y + 40}]
        }
    }
    incr s
}
set edge_bottom [expr {$channel_top - $s * $slice_pitch}]

# segment buses: down the matrix on metal3, across on metal2, down the left side to their slices
foreach net $segments {
    set j [lsearch -exact $segments $net]
    set x [bus_x $net]
    set ys [dict get $landings $net]
    set yjog [expr {$ring_bottom - 400 - 120 * $j}]
    set xside [expr {-3200 + 160 * $j}]
    set ysrc [dict get $source_track $net]
    rect metal3 [expr {$x - 46}] [expr {$yjog - 46}] [expr {$x + 46}] [expr {[tcl::mathfunc::max {*}$ys] + 46}]
    via via2 $x $yjog
    rect metal2 [expr {$xside - 50}] [expr {$yjog - 40}] [expr {$x + 50}] [expr {$yjog + 40}]
    via via2 $xside $yjog
    rect metal3 [expr {$xside - 46}] [expr {$ysrc - 46}] [expr {$xside + 46}] [expr {$yjog + 46}]
    via via2 $xside $ysrc
    rect metal2 [expr {$xside - 50}] [expr {$ysrc - 40}] [dict get $source_reach $net] [expr {$ysrc + 40}]
}

# shared lanes on metal4, vdd lanes also up into the tap ring, ports at the bottom
set lane_bottom [expr {$edge_bottom - 1200}]
set taken {}
dict for {net xs} $lanes4 {
    set xs [lsort -unique -integer $xs]
    foreach x $xs {
        foreach other $taken {
            if {abs($other - $x) < 200} { error "metal4 lane of $net at $x is too close to one at $other" }
        }
        lappend taken $x
        set y1 [expr {$channel_top - 400}]
        if {$net eq "vdd"} {
            foreach other $segments {
                if {abs([bus_x $other] - $x) < 160} { error "vdd lane at $x meets the bus of $other" }
            }
            set y1 [expr {$ring_bottom - 17}]
            via via1 $x $y1
            via via2 $x $y1
            via via3 $x $y1
            rect metal3 [expr {$x - 50}] [expr {$y1 - 50}] [expr {$x + 50}] [expr {$y1 + 50}]
        }
        rect metal4 [expr {$x - 46}] $lane_bottom [expr {$x + 46}] [expr {$y1 + 46}]
    }
    if {[llength $xs] > 1} {
        set y [expr {$lane_bottom + 100 + 200 * [lsearch -exact $globals $net]}]
        rect metal3 [expr {[lindex $xs 0] - 50}] [expr {$y - 50}] [expr {[lindex $xs end] + 50}] [expr {$y + 50}]
        foreach x $xs { via via3 $x $y }
    }
    set x [lindex $xs 0]
    box values [expr {$x - 46}] $lane_bottom [expr {$x + 46}] [expr {$lane_bottom + 60}]
    label $net c metal4
    port make
}

select top cell
drc on
drc check
drc catchup
puts "drc count: [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes]) [lrange $boxes 0 3]" }
save serstep_array
gds write serstep_array.gds
quit -noprompt
