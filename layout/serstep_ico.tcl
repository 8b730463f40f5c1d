drc off
snap internal
cellname create serstep_ico
load serstep_ico

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# rows and channel
set outer 0.0
set nrow 3.0
set track0 7.0
set pitch 0.8
set gap 0.47
set pad 0.26
set risers {}

# channel levels, ring tracks spread out since their coupling adds to the timing capacitors
set ring {o1p o2p o3p o4p o1m o2m o3m o4m}
set y $track0
foreach net [list vcn {*}$ring iico tail stenb] {
    set track_y($net) $y
    set y [expr {$y + ($net in $ring || $net eq "vcn" ? 1.2 : $pitch)}]
}

# nets of the side groups reuse ring levels outside the ring
foreach net {vss sten rtail} level {o1p o2p o3p} {
    set track_y($net) $track_y($level)
}
foreach net {ctail cmir cout b1 cko} level {o1p o2p o3p o1m o2m} {
    set track_y($net) $track_y($level)
}
set prow [expr {$y + 1.0}]
set caprow [expr {$prow + 5.91}]

# device with its guard ring and a via pad on every terminal
proc device {name type w l x y} {
    global terminal
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 topc 1 botc 0 viagb 100
    set top [expr {$y + 0.475 + $w}]
    if {[string match p* $type]} {
        set gate_y [expr {$top + 0.205}]
    } else {
        set gate_y [expr {$top + 0.16}]
    }
    set terminal($name,left) [list [expr {$x + 0.57}] [expr {$y + 0.475}] $top]
    set terminal($name,right) [list [expr {$x + $l + 0.86}] [expr {$y + 0.475}] $top]
    set terminal($name,gate) [list [expr {$x + $l + 1.73}] $gate_y [expr {$gate_y + 0.23}]]
    set terminal($name,x) $x
    set terminal($name,l) $l

    # gate brought out to the gap on the right
    set gate_end [expr {$x + 0.715 + $l / 2 + 0.145}]
    if {$l > 0.3} { set gate_end [expr {$x + $l + 0.695}] }
    rect metal1 [expr {$gate_end - 0.1}] $gate_y [expr {$x + $l + 1.86}] [expr {$gate_y + 0.23}]
    return [expr {$x + $l + 1.43 + $::gap}]
}

# via1 pad on a terminal and a metal2 riser to the net's track
proc riser {name pin net} {
    global terminal track_y pad
    lassign $terminal($name,$pin) xc y1 y2
    set ty $track_y($net)
    if {$pin eq "gate"} {
        set py [expr {($y1 + $y2) / 2}]
    } elseif {$ty > $y2} {
        set py [expr {$y2 - 0.2}]
    } else {
        set py [expr {$y1 + 0.2}]
    }
    rect via1 [expr {$xc - $pad / 2}] [expr {$py - 0.16}] [expr {$xc + $pad / 2}] [expr {$py + 0.16}]
    rect metal1 [expr {$xc - $pad / 2}] [expr {$py - 0.2}] [expr {$xc + $pad / 2}] [expr {$py + 0.2}]
    rect metal2 [expr {$xc - $pad / 2}] [expr {$py - 0.2}] [expr {$xc + $pad / 2}] [expr {$py + 0.2}]
    rect metal2 [expr {$xc - $pad / 2}] [expr {min($py, $ty)}] [expr {$xc + $pad / 2}] [expr {max($py, $ty)}]
    lappend ::risers [list [expr {$xc - 0.2}] [expr {$xc + 0.2}] [expr {min($py, $ty) - 0.2}] [expr {max($py, $ty) + 0.2}] $net $name]
    via2 $xc $ty
    extend $net $xc
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
}

# diode: gate joined to one drain strip on metal1
proc diode {name pin} {
    global terminal
    lassign $terminal($name,$pin) xc y1 y2
    lassign $terminal($name,gate) gx gy1 gy2
    rect metal1 [expr {$xc - 0.115}] [expr {$y2 - 0.1}] [expr {$xc + 0.115}] $gy2
    rect metal1 [expr {$xc - 0.115}] $gy1 [expr {$xc + 0.3}] $gy2
}

# metal1 strap from a source or drain down to the row's guard rail
proc strap {name pin} {
    global terminal
    lassign $terminal($name,$pin) xc y1 y2
    rect metal1 [expr {$xc - 0.115}] [expr {$y1 - 0.5}] [expr {$xc + 0.115}] [expr {$y1 + 0.1}]
}

# timing capacitor gate dropped on metal2 to the drain strip below it
proc drop {name other pin net} {
    global terminal pad
    lassign $terminal($other,$pin) xc y1 y2
    lassign $terminal($name,gate) gx gy1 gy2
    set gy [expr {($gy1 + $gy2) / 2}]
    set py [expr {$y2 - 0.2}]
    foreach y [list $gy $py] {
        rect via1 [expr {$xc - $pad / 2}] [expr {$y - 0.16}] [expr {$xc + $pad / 2}] [expr {$y + 0.16}]
        rect metal1 [expr {$xc - $pad / 2}] [expr {$y - 0.2}] [expr {$xc + $pad / 2}] [expr {$y + 0.2}]
    }
    rect metal2 [expr {$xc - $pad / 2}] [expr {$py - 0.2}] [expr {$xc + $pad / 2}] [expr {$gy + 0.2}]
    lappend ::risers [list [expr {$xc - 0.2}] [expr {$xc + 0.2}] [expr {$py - 0.4}] [expr {$gy + 0.4}] $net $name]
}

proc extend {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# nmos rows: vcn capacitor outside, enable inverter and replica loads inside
set x 2.0
set x [device xvcncap nfet_01v8 4 4 $x $outer]
set x [device xsteninvn nfet_01v8 0.42 0.15 $x $nrow]
set x [device xrd nfet_01v8 0.5 3 $x $nrow]
set x [device xrb nfet_01v8 0.5 3 $x $nrow]

# pmos row: input diode, enable inverter, replica
set prow_start [expr {$x + 0.5}]
set x $prow_start
set x [device xinoff pfet_01v8 0.84 0.15 $x $prow]
set x [device xin pfet_01v8_lvt 4 2 $x $prow]
set x [device xsteninvp pfet_01v8 0.84 0.15 $x $prow]
set x [device xrt pfet_01v8_lvt 4 2 $x $prow]
set x [device xrp pfet_01v8 4 0.15 $x $prow]
set ring_start [expr {$x + 1.5}]

# ring stages, drawn alike at one pitch
set stage_pitch 10.0
set shift -0.45
set cap_length 1.8
set inputs {o4p o4m o1p o1m o2p o2m o3p o3m}
set outputs {o1p o1m o2p o2m o3p o3m o4m o4p}
for {set k 1} {$k <= 4} {incr k} {
    set x0 [expr {$ring_start + ($k - 1) * $stage_pitch}]
    set inp [lindex $inputs [expr {2 * $k - 2}]]
    set inm [lindex $inputs [expr {2 * $k - 1}]]
    set outp [lindex $outputs [expr {2 * $k - 2}]]
    set outm [lindex $outputs [expr {2 * $k - 1}]]

    set x $x0
    set x [device xs${k}_xpp pfet_01v8 4 0.15 $x $prow]
    set x [device xs${k}_xtail pfet_01v8_lvt 4 2 $x $prow]
    set x [device xs${k}_xpm pfet_01v8 4 0.15 $x $prow]
    device xs${k}_xcm pfet_01v8_lvt 2 $cap_length [expr {$x0 - 1.0}] $caprow
    device xs${k}_xcp pfet_01v8_lvt 2 $cap_length [expr {$x0 + 5.0}] $caprow
    set x [expr {$x0 + $shift}]
    set x [device xs${k}_xbm nfet_01v8 0.5 3 $x $nrow]
    set x [device xs${k}_xbp nfet_01v8 0.5 3 $x $nrow]
    set x [expr {$x0 + $shift}]
    set x [device xs${k}_xdm nfet_01v8 0.5 3 $x $outer]
    set x [device xs${k}_xdp nfet_01v8 0.5 3 $x $outer]

    riser xs${k}_xpp left $outm
    riser xs${k}_xpp right tail
    riser xs${k}_xpp gate $inp
    strap xs${k}_xtail left
    riser xs${k}_xtail right tail
    riser xs${k}_xtail gate iico
    riser xs${k}_xpm left tail
    riser xs${k}_xpm right $outp
    riser xs${k}_xpm gate $inm

    strap xs${k}_xcm left
    strap xs${k}_xcm right
    drop xs${k}_xcm xs${k}_xpp left $outm
    strap xs${k}_xcp left
    strap xs${k}_xcp right
    drop xs${k}_xcp xs${k}_xpm right $outp

    riser xs${k}_xbm left $outm
    strap xs${k}_xbm right
    riser xs${k}_xbm gate vcn
    strap xs${k}_xbp left
    riser xs${k}_xbp right $outp
    riser xs${k}_xbp gate vcn

    # diodes sit under the biased loads, so their drains rise through the same pads
    riser xs${k}_xdm left $outm
    diode xs${k}_xdm left
    strap xs${k}_xdm right
    strap xs${k}_xdp left
    riser xs${k}_xdp right $outp
    diode xs${k}_xdp right

    # each stage has its own tail segment
    lassign $span(tail) low high
    set ty $track_y(tail)
    rect metal3 [expr {$low - 0.185}] [expr {$ty - 0.2}] [expr {$high + 0.185}] [expr {$ty + 0.2}]
    unset span(tail)
}
set ring_end [expr {$ring_start + 4 * $stage_pitch}]
foreach net $ring {
    set ring_span($net) $span($net)
}
set outer_end [expr {$ring_end - $stage_pitch + $shift + 9.8}]
set cap_end [expr {$ring_end - $stage_pitch + 5.0 + $cap_length + 1.405}]

# differential to cmos and output buffer
set x [expr {$ring_end - 1.5}]
set x [device xct pfet_01v8_lvt 4 2 $x $prow]
set x [device xcp pfet_01v8 4 0.15 $x $prow]
set x [device xcm pfet_01v8 4 0.15 $x $prow]
set x [device xb1p pfet_01v8 0.84 0.15 $x $prow]
set x [device xb2p pfet_01v8 1.68 0.15 $x $prow]
set prow_end $x
set x [expr {$x + 0.5}]
set x [device xcnd nfet_01v8 1 0.5 $x $nrow]
set x [device xcno nfet_01v8 1 0.5 $x $nrow]
set x [device xcoff nfet_01v8 0.42 0.15 $x $nrow]
set x [device xb1n nfet_01v8 0.42 0.15 $x $nrow]
set x [device xb2n nfet_01v8 0.84 0.15 $x $nrow]
set nrow_end $x

# input diode and its power-down switch
riser xinoff left iico
strap xinoff right
riser xinoff gate sten
riser xin left iico
strap xin right
diode xin left

# enable inverter
riser xsteninvp left stenb
strap xsteninvp right
riser xsteninvp gate sten
riser xsteninvn left stenb
strap xsteninvn right
riser xsteninvn gate sten

# replica half-cell
strap xrt left
riser xrt right rtail
riser xrt gate iico
riser xrp left rtail
riser xrp right vcn
riser xrp gate vss
riser xrd left vcn
strap xrd right
diode xrd left
riser xrb left vcn
strap xrb right
diode xrb left
strap xvcncap left
strap xvcncap right
riser xvcncap gate vcn

# differential to cmos
strap xct left
riser xct right ctail
riser xct gate iico
riser xcp left ctail
riser xcp right cmir
riser xcp gate o4p
riser xcm left ctail
riser xcm right cout
riser xcm gate o4m
riser xcnd left cmir
strap xcnd right
diode xcnd left
riser xcno left cout
strap xcno right
riser xcno gate cmir
riser xcoff left cout
strap xcoff right
riser xcoff gate stenb

# output buffer
riser xb1p left b1
strap xb1p right
riser xb1p gate cout
riser xb1n left b1
strap xb1n right
riser xb1n gate cout
riser xb2p left cko
strap xb2p right
riser xb2p gate b1
riser xb2n left cko
strap xb2n right
riser xb2n gate b1

# ground riser from the nmos rail to the vss track
set ground_x 1.0
rect via1 [expr {$ground_x - 0.13}] [expr {$nrow - 0.16}] [expr {$ground_x + 0.13}] [expr {$nrow + 0.16}]
rect metal1 [expr {$ground_x - 0.13}] [expr {$nrow - 0.2}] [expr {$ground_x + 0.13}] [expr {$nrow + 0.2}]
rect metal2 [expr {$ground_x - 0.13}] [expr {$nrow - 0.2}] [expr {$ground_x + 0.13}] $track_y(vss)
via2 $ground_x $track_y(vss)
extend vss $ground_x

# metal2 risers of different nets must not meet
set clashes 0
set count [llength $risers]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $risers $i] ax1 ax2 ay1 ay2 anet aname
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $risers $j] bx1 bx2 by1 by2 bnet bname
        if {$anet ne $bnet && $ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
            puts "riser clash: $aname $anet and $bname $bnet"
            incr clashes
        }
    }
}
if {$clashes > 0} {
    error "$clashes riser clashes"
}

# ring tracks share one span, so every ring node carries the same wire
set low 1e9
set high -1e9
foreach net $ring {
    lassign $ring_span($net) a b
    set low [expr {min($low, $a)}]
    set high [expr {max($high, $b)}]
}
foreach net $ring {
    lassign $span($net) a b
    set span($net) [list $low [expr {max($high, $b)}]]
}

# tracks
foreach net [array names span] {
    lassign $span($net) low high
    set ty $track_y($net)
    rect metal3 [expr {$low - 0.185}] [expr {$ty - 0.2}] [expr {$high + 0.185}] [expr {$ty + 0.2}]
}

# rails on the guard rings, joined at the left end, and one well over both pmos rows
rect metal1 0.6 [expr {$nrow - 0.115}] $nrow_end [expr {$nrow + 0.115}]
rect metal1 0.6 [expr {$outer - 0.115}] $outer_end [expr {$outer + 0.115}]
rect metal1 0.6 [expr {$outer - 0.115}] 0.9 [expr {$nrow + 0.115}]
rect metal1 $prow_start [expr {$prow - 0.115}] $prow_end [expr {$prow + 0.115}]
rect metal1 [expr {$ring_start - 1.0}] [expr {$caprow - 0.115}] $cap_end [expr {$caprow + 0.115}]
rect metal1 [expr {$ring_start - 1.4}] [expr {$prow - 0.115}] [expr {$ring_start - 1.0}] [expr {$caprow + 0.115}]
rect nwell [expr {$prow_start - 0.265}] [expr {$prow - 0.265}] [expr {$prow_end - 0.205}] [expr {$caprow + 3.575}]

# ports
proc port_label {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}
port_label vdd metal1 [expr {$prow_start + 0.2}] [expr {$prow - 0.115}] [expr {$prow_start + 0.6}] [expr {$prow + 0.115}]
port_label vss metal1 0.6 [expr {$outer - 0.115}] 0.9 [expr {$outer + 0.115}]
lassign $span(iico) low high
port_label iico metal3 [expr {$low - 0.185}] [expr {$track_y(iico) - 0.15}] [expr {$low + 0.2}] [expr {$track_y(iico) + 0.15}]
lassign $span(sten) low high
port_label sten metal3 [expr {$low - 0.185}] [expr {$track_y(sten) - 0.15}] [expr {$low + 0.2}] [expr {$track_y(sten) + 0.15}]
lassign $span(cko) low high
port_label cko metal3 [expr {$high - 0.2}] [expr {$track_y(cko) - 0.15}] [expr {$high + 0.185}] [expr {$track_y(cko) + 0.15}]

select top cell
gds write serstep_ico.gds
quit -noprompt
