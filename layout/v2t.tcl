set top v2t
set root [pwd]
set build [file join $root build layout]

# cells of an earlier run would be loaded and drawn over
file delete -force [file join $build mag $top]
file mkdir [file join $build mag $top]
cd [file join $build mag $top]

# magic's internal unit at magscale 1 2
set unit 0.005

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.40
    square metal3 $x $y 0.40
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.40
    square metal4 $x $y 0.40
    square via3 $x $y 0.32
}

proc mcon {x y} {
    square li $x $y 0.33
    square metal1 $x $y 0.29
    square mcon $x $y 0.17
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {
        lassign [list $y1 $y2] y2 y1
    }
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# bounding boxes of the touching groups of rectangles on one layer of a saved cell
proc shapes {cell layer} {
    global unit
    set channel [open $cell.mag]
    set section ""
    set boxes {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend boxes [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $channel
    set merged 1
    while {$merged} {
        set merged 0
        set result {}
        foreach b $boxes {
            set joined 0
            for {set i 0} {$i < [llength $result]} {incr i} {
                lassign [lindex $result $i] a1 b1 a2 b2
                lassign $b x1 y1 x2 y2
                if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2} {
                    lset result $i [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                        [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
                    set joined 1
                    set merged 1
                    break
                }
            }
            if {!$joined} {
                lappend result $b
            }
        }
        set boxes $result
    }
    return $boxes
}

proc extent {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc center {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# device cells from the kit's generators, one per size
set drawn [dict create]

proc mos_cell {model w l} {
    global drawn
    set name [format "%s_w%d_l%d" [string map {sky130_fd_pr__ ""} $model] \
        [expr {round($w * 100)}] [expr {round($l * 100)}]]
    if {[dict exists $drawn $name]} {
        return $name
    }
    load $name -silent
    box 0um 0um 0um 0um
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p topc 1
    dict set p botc 0
    sky130::${model}_draw $p
    save $name

    set metal [shapes $name metal1]
    set gate [lindex [lsort -real -index 3 $metal] end]
    set rest [lsearch -all -inline -not -exact $metal $gate]
    set rest [lsort -real -index 0 $rest]
    set ring [extent [shapes $name locali]]
    set well [shapes $name nwell]
    dict set drawn $name [dict create kind mos gate $gate source [lindex $rest 0] \
        drain [lindex $rest end] ring $ring well [extent $well] haswell [llength $well]]
    return $name
}

proc mim_cell {w} {
    global drawn
    set name [format "cap_mim_m3_1_w%d" [expr {round($w * 100)}]]
    if {[dict exists $drawn $name]} {
        return $name
    }
    load $name -silent
    box 0um 0um 0um 0um
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $name

    set plates [lsort -real -index 0 [shapes $name metal4]]
    dict set drawn $name [dict create kind mim top [lindex $plates 0] \
        bottom [lindex $plates end] plate [extent [shapes $name metal3]]]
    return $name
}

# detector pair, one per threshold
proc detector {name wt wd out} {
    set groups [list \
        [list vss [list \
            [list ${name}.dzp nfet_01v8_lvt 0.42 0.15 $name.xp thr $name.xp vss] \
            [list ${name}.azp nfet_01v8_lvt 0.84 0.15 $name.xp thr_b $name.yp vss] \
            [list ${name}.dp nfet_01v8 0.5 0.15 $name.yp $name.yp vss vss] \
            [list ${name}.m1p nfet_01v8 2 0.15 $name.yp $name.xp vss vss]]] \
        [list vdd [list \
            [list ${name}.m2p pfet_01v8 1 1 $name.yp ibias vdd vdd]]] \
        [list $name.tl [list \
            [list ${name}.ma pfet_01v8_lvt 1 0.35 $name.za $name.yp $name.tl $name.tl] \
            [list ${name}.mb pfet_01v8_lvt 1 0.35 $name.z $name.yn $name.tl $name.tl]]] \
        [list vdd [list \
            [list ${name}.tail pfet_01v8 2 1 $name.tl ibias vdd vdd] \
            [list ${name}.m2n pfet_01v8 1 1 $name.yn ibias vdd vdd]]] \
        [list vss [list \
            [list ${name}.m1n nfet_01v8 2 0.15 $name.yn $name.xn vss vss] \
            [list ${name}.dn nfet_01v8 0.5 0.15 $name.yn $name.yn vss vss] \
            [list ${name}.azn nfet_01v8_lvt 0.84 0.15 $name.xn thr_b $name.yn vss] \
            [list ${name}.dzn nfet_01v8_lvt 0.42 0.15 $name.xn thr $name.xn vss] \
            [list ${name}.clamp nfet_01v8 0.42 0.15 $name.za thr_b vss vss] \
            [list ${name}.nd nfet_01v8 1 0.5 $name.za $name.za vss vss] \
            [list ${name}.nm nfet_01v8 1 0.5 $name.z $name.za vss vss] \
            [list ${name}.b1n nfet_01v8 1 0.15 $name.w $name.z vss vss] \
            [list ${name}.b2n nfet_01v8 0.42 0.15 $out $name.w vss vss]]] \
        [list vdd [list \
            [list ${name}.b1p pfet_01v8 0.42 0.5 $name.w $name.z vdd vdd] \
            [list ${name}.b2p pfet_01v8 0.84 0.15 $out $name.w vdd vdd]]]]
    set caps [list \
        [list ${name}.ccp 7.6 ramp_p $name.xp] \
        [list ${name}.ctp $wt ta $name.xp] \
        [list ${name}.cdp $wd $name.xp vss] \
        [list ${name}.cdn $wd $name.xn vss] \
        [list ${name}.ctn $wt tb $name.xn] \
        [list ${name}.ccn 7.6 ramp_n $name.xn]]
    return [list $groups $caps]
}

lassign [detector start 1 2.46 start_b] start_groups start_caps
lassign [detector stop 2.46 1 stop_b] stop_groups stop_caps

# trim switches, the p side mirrored on the n side
set switches_p {}
set switches_n {}
foreach {bit w} {4 3.36 3 1.68 2 0.84 1 0.42 0 0.42 h 0.42} {
    lappend switches_p [list s${bit}p nfet_01v8 $w 0.15 b${bit}p c$bit vss vss]
    set switches_n [linsert $switches_n 0 [list s${bit}n nfet_01v8 $w 0.15 b${bit}n c$bit vss vss]]
}

set threshold_n {
    {tad nfet_01v8 1 0.15 ta vss vss vss}
    {tsn nfet_01v8_lvt 4 0.15 ta thr tb vss}
    {tbn nfet_01v8 1 0.15 tb rst vss vss}
}
set threshold_p {
    {tap pfet_01v8 1 0.15 ta rst_b vdd vdd}
    {tsp pfet_01v8 8 0.15 ta thr_b tb vdd}
    {tbd pfet_01v8 1 0.15 tb vdd vdd vdd}
}

# bank units, p half left and n half a mirror image on the right
set order {}
foreach {bit count} {4 16 3 8 2 4 1 2 0 1 h 1 m 1} {
    for {set i 0} {$i < $count} {incr i} {
        lappend order $bit
    }
}
proc bank_unit {side bit} {
    switch $bit {
        h {return [list bh$side 1.9 ramp_$side bm$side]}
        m {return [list bm$side 1.9 bm$side bh$side]}
        default {return [list b$bit$side 1.9 ramp_$side b$bit$side]}
    }
}
set bank {}
for {set row 0} {$row < 3} {incr row} {
    set left {}
    set right {}
    for {set i 0} {$i < 11} {incr i} {
        set bit [lindex $order [expr {$row * 11 + $i}]]
        set left [linsert $left 0 [bank_unit p $bit]]
        lappend right [bank_unit n $bit]
    }
    if {$row == 1} {
        lappend left {clp 6 ramp_p vss}
        set right [linsert $right 0 {cln 6 ramp_n vss}]
    }
    lappend bank [list $left $right]
}

# place a row of parts left to right, mirrored parts drawn sideways
proc place_mim {group mirror cursor {direction down}} {
    global drawn
    set placed {}
    foreach part $group {
        lassign $part name w top bottom flip
        if {$flip eq ""} {
            set flip $mirror
        }
        set cell [mim_cell $w]
        set g [dict get $drawn $cell]
        lassign [dict get $g plate] x1 y1 x2 y2
        set x [expr {$cursor - $x1}]
        set y [expr {-$y1}]
        lassign [center [dict get $g top]] tx ty
        lassign [center [dict get $g bottom]] bx by
        if {$flip} {
            set tx [expr {$x1 + $x2 - $tx}]
            set bx [expr {$x1 + $x2 - $bx}]
        }
        lappend placed [dict create cell $cell x $x y $y mirror $flip \
            pins [list [list $top [expr {$x + $tx}] [expr {$y + $ty}] $direction metal4] \
                       [list $bottom [expr {$x + $bx}] [expr {$y + $by}] $direction metal4]] \
            x1 $cursor x2 [expr {$cursor + $x2 - $x1}] y2 [expr {$y2 - $y1}]]
        set cursor [expr {$cursor + $x2 - $x1 + 1.3}]
    }
    return [list $placed $cursor]
}

proc place_mos {group cursor {gate_direction up}} {
    global drawn
    set placed {}
    set first 1
    foreach part $group {
        lassign $part name model w l drain gate source body
        set cell [mos_cell sky130_fd_pr__$model $w $l]
        set g [dict get $drawn $cell]
        lassign [dict get $g ring] r1 s1 r2 s2
        lassign [center [dict get $g gate]] gx gy
        lassign [center [dict get $g source]] sx sy
        lassign [center [dict get $g drain]] dx dy
        set sstub [expr {min($sx, $gx - 0.7)}]
        set dstub [expr {max($dx, $gx + 0.7)}]
        set left [expr {min($r1, $sstub - 0.16)}]
        if {$first} {
            # body tap to the left of the group
            set cursor [expr {$cursor + 0.8}]
            set first 0
        }
        set x [expr {$cursor - $left}]
        set y [expr {-$s1}]
        lappend placed [dict create cell $cell x $x y $y name $name body $body \
            model $model \
            ring [list [expr {$x + $r1}] 0 [expr {$x + $r2}] [expr {$s2 - $s1}]] \
            well [dict get $g well] haswell [dict get $g haswell] \
            gatebox [dict get $g gate] sourcebox [dict get $g source] drainbox [dict get $g drain] \
            pins [list [list $gate [expr {$x + $gx}] [expr {$y + $gy}] $gate_direction metal2] \
                       [list $source [expr {$x + $sstub}] -0.4 down metal2 [expr {$x + $sx}]] \
                       [list $drain [expr {$x + $dstub}] -0.4 down metal2 [expr {$x + $dx}]]]]
        set cursor [expr {$x + max($r2, $dstub + 0.16) + 0.6}]
    }
    return [list $placed $cursor]
}

set layout {}

# Bank rows, each centred on the mirror axis. The trim switches sit between the second and
# third rows, and the third row, which holds the small bits, reaches up to their channel.
set bank_rows {}
foreach halves $bank direction {down down up} {
    lassign $halves left right
    lassign [place_mim $left 0 0 $direction] a cursor
    lassign [place_mim $right 1 [expr {$cursor + 0.4}] $direction] b cursor
    set width [expr {$cursor - 1.3}]
    lappend bank_rows [list mim [concat $a $b] $width {} [expr {-$width / 2.0}]]
}

# each switch under the mean of its own units in the third row, the n side mirrored
set shift [lindex $bank_rows 2 4]
set cursor $shift
set switch_parts {}
set switch_taps {}
foreach switch [concat [lrange $switches_p 0 0] [lreverse [lrange $switches_p 1 end]]] {
    set drain [lindex $switch 4]
    set xs {}
    foreach part [lindex $bank_rows 2 1] {
        foreach pin [dict get $part pins] {
            if {[lindex $pin 0] eq $drain} {
                lappend xs [expr {[lindex $pin 1] + $shift}]
            }
        }
    }
    lassign [place_mos [list $switch] 0] a width
    set begin $cursor
    if {[llength $xs]} {
        set begin [expr {max($cursor, [tcl::mathop::+ {*}$xs] / [llength $xs] - $width / 2.0)}]
    }
    set begin [expr {min($begin, -0.3 - $width)}]
    lassign [place_mos [list $switch] $begin] a cursor
    lappend switch_parts {*}$a
    lappend switch_taps [list [lindex $a 0] vss]
    set mirror [lsearch -inline -index 0 $switches_n [string replace [lindex $switch 0] end end n]]
    lassign [place_mos [list $mirror] [expr {-$cursor}]] a
    lappend switch_parts {*}$a
    lappend switch_taps [list [lindex $a 0] vss]
    set cursor [expr {$cursor + 0.4}]
}
set switch_row [list mos $switch_parts 0 $switch_taps 0]
lappend layout [lindex $bank_rows 0] [lindex $bank_rows 1] $switch_row [lindex $bank_rows 2]

# One mos row for the detectors and the threshold pair, centred. Gates also go down, over
# their devices on metal2, so that a detector's inner nets meet in the channel below.
set threshold_groups [list [list vss $threshold_n] [list vdd $threshold_p]]
set cursor 0
set devices {}
set device_taps {}
set slices {}
foreach slice [list $start_groups $threshold_groups $stop_groups] {
    set begin $cursor
    foreach item $slice {
        lassign $item body group
        lassign [place_mos $group $cursor down] a cursor
        lappend device_taps [list [lindex $a 0] $body]
        set devices [concat $devices $a]
        set cursor [expr {$cursor + 2.5}]
    }
    lappend slices [list $begin [expr {$cursor - 2.5}]]
}
set device_shift [expr {-($cursor - 3.1) / 2.0}]
set slices [lmap s $slices {
    list [expr {[lindex $s 0] + $device_shift}] [expr {[lindex $s 1] + $device_shift}]
}]

# threshold and detector capacitors over their own slices
set cap_groups [list [list 0 $start_caps] [list 1 {{tla 4.85 ta vss 0} {tlb 4.85 tb vss 1}}] [list 2 $stop_caps]]
set caps {}
set cursor -1e9
foreach item $cap_groups {
    lassign $item slice group
    set group [lmap part $group {
        if {[llength $part] == 4} {
            lappend part [expr {[string index [lindex $part 0] end] eq "n"}]
        }
        set part
    }]
    lassign [place_mim $group 0 0] a width
    set middle [expr {([lindex $slices $slice 0] + [lindex $slices $slice 1]) / 2.0}]
    set begin [expr {max($middle - $width / 2.0, $cursor)}]
    lassign [place_mim $group 0 $begin] a cursor
    set caps [concat $caps $a]
}
lappend layout [list mim $caps 0 {} 0]
lappend layout [list mos $devices 0 $device_taps $device_shift]

# rows moved to the mirror axis
set count [llength $layout]
for {set r 0} {$r < $count} {incr r} {
    set row [lindex $layout $r]
    set shift [lindex $row 4]
    set parts {}
    foreach part [lindex $row 1] {
        dict set part x [expr {[dict get $part x] + $shift}]
        set pins {}
        foreach pin [dict get $part pins] {
            lset pin 1 [expr {[lindex $pin 1] + $shift}]
            if {[llength $pin] > 5} {
                lset pin 5 [expr {[lindex $pin 5] + $shift}]
            }
            lappend pins $pin
        }
        dict set part pins $pins
        if {[dict exists $part ring]} {
            lassign [dict get $part ring] a b c d
            dict set part ring [list [expr {$a + $shift}] $b [expr {$c + $shift}] $d]
        } else {
            dict set part x1 [expr {[dict get $part x1] + $shift}]
            dict set part x2 [expr {[dict get $part x2] + $shift}]
        }
        lappend parts $part
    }
    lset layout $r 1 $parts
}

# body taps, one a group at the left end of its first ring
set taps {}
for {set r 0} {$r < $count} {incr r} {
    set row [lindex $layout $r]
    if {[lindex $row 0] ne "mos"} {
        continue
    }
    foreach tap [lindex $row 3] {
        set name [dict get [lindex $tap 0] name]
        foreach part [lindex $row 1] {
            if {[dict get $part name] eq $name} {
                lappend taps [list $r [lindex $tap 1] [dict get $part ring]]
            }
        }
    }
}

# Bank tops reach a metal4 strap above their row instead of a channel track, which keeps
# the ramps away from the bottom-plate tracks.
set straps {}
foreach r {0 1 3} {
    set parts {}
    foreach part [lindex $layout $r 1] {
        set pins {}
        foreach pin [dict get $part pins] {
            if {[lindex $pin 0] in {ramp_p ramp_n}} {
                lappend straps [list $r {*}[lrange $pin 0 2]]
            } else {
                lappend pins $pin
            }
        }
        dict set part pins $pins
        lappend parts $part
    }
    lset layout $r 1 $parts
}

# pins by channel: row r reaches channel r below it and channel r - 1 above it
set channels [dict create]
set reach [dict create]
set metal4_stubs [dict create]
for {set r 0} {$r < $count} {incr r} {
    set low 1e9
    set high -1e9
    foreach part [lindex $layout $r 1] {
        foreach pin [dict get $part pins] {
            lassign $pin net x y direction layer
            set c [expr {$direction eq "down" ? $r : $r - 1}]
            dict lappend channels $c $net $x
            set low [expr {min($low, $x - 1.0)}]
            set high [expr {max($high, $x + 1.0)}]
            if {$layer eq "metal4"} {
                dict lappend metal4_stubs $r $x
            }
        }
        if {[dict exists $part ring]} {
            set low [expr {min($low, [lindex [dict get $part ring] 0] - 1.0)}]
            set high [expr {max($high, [lindex [dict get $part ring] 2])}]
        } else {
            set low [expr {min($low, [dict get $part x1])}]
            set high [expr {max($high, [dict get $part x2])}]
        }
    }
    dict set reach $r [list $low $high]
}
foreach tap $taps {
    lassign $tap r net ring
    dict lappend channels $r $net [expr {[lindex $ring 0] - 0.5}]
}

# Nets in more than one channel get a metal4 link. Where only mos rows lie between its
# channels the link goes between the pins, clear of the metal4 stubs there, and otherwise
# it runs beyond the rows that it passes, on its own side.
set where [dict create]
dict for {c list} $channels {
    foreach {net x} $list {
        dict lappend where $net $c $x
    }
}
set links [dict create]
set local_x {}
set side_links {}

# ramp links innermost, from the top strap down to the detector channel
set ramp_x [dict create]
foreach net {ramp_p ramp_n} side {-1 1} {
    set low 1e9
    set high -1e9
    for {set r 0} {$r <= 4} {incr r} {
        lassign [dict get $reach $r] a b
        set low [expr {min($low, $a)}]
        set high [expr {max($high, $b)}]
    }
    set x [expr {$side < 0 ? $low - 1.0 : $high + 1.0}]
    dict set ramp_x $net $x
    lappend side_links [list $x 0 4]
    dict lappend channels 4 $net $x
}
foreach net [lsort [dict keys $where]] {
    set list [dict get $where $net]
    set seen {}
    set sum 0.0
    set number 0
    foreach {c x} $list {
        if {$c ni $seen} {
            lappend seen $c
        }
        set sum [expr {$sum + $x}]
        incr number
    }
    if {[llength $seen] < 2} {
        continue
    }
    set mean [expr {$sum / $number}]
    set first [tcl::mathfunc::min {*}$seen]
    set last [tcl::mathfunc::max {*}$seen]
    set x ""
    set between_mos 1
    for {set r [expr {$first + 1}]} {$r <= $last} {incr r} {
        if {[lindex $layout $r 0] ne "mos"} {
            set between_mos 0
        }
    }
    if {$between_mos} {
        set blocked $local_x
        for {set r $first} {$r <= min($last + 1, $count - 1)} {incr r} {
            if {[dict exists $metal4_stubs $r]} {
                set blocked [concat $blocked [dict get $metal4_stubs $r]]
            }
        }
        for {set step 0} {$step < 300} {incr step} {
            set offset [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.1}]
            set candidate [expr {round(($mean + $offset) * 100) / 100.0}]
            set free 1
            foreach b $blocked {
                if {abs($candidate - $b) < 0.85} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set x $candidate
                lappend local_x $x
                break
            }
        }
    }
    if {$x eq ""} {
        set low 1e9
        set high -1e9
        for {set r $first} {$r <= min($last + 1, $count - 1)} {incr r} {
            lassign [dict get $reach $r] a b
            set low [expr {min($low, $a)}]
            set high [expr {max($high, $b)}]
        }
        set side [expr {$mean < 0 ? -1 : 1}]
        set x [expr {$side < 0 ? $low - 1.0 : $high + 1.0}]

        # outside the ramp links, whose straps run inwards from them
        if {$side < 0} {
            set x [expr {min($x, [dict get $ramp_x ramp_p] - 3.0)}]
        } else {
            set x [expr {max($x, [dict get $ramp_x ramp_n] + 3.0)}]
        }
        while 1 {
            set free 1
            foreach item $side_links {
                lassign $item other a b
                if {abs($other - $x) < 0.85 && $a <= $last && $first <= $b} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            set x [expr {$x + $side * 0.9}]
        }
        lappend side_links [list $x $first $last]
    }
    dict set links $net [dict create x $x channels $seen]
    foreach c $seen {
        dict lappend channels $c $net $x
    }
}

# Tracks are filled shortest net first, from the side where the mos stubs come in, so the
# detector's own nets stay near their devices and the long nets lie outside them.
set tracks [dict create]
set depth [dict create]
set mos_row [expr {[llength $layout] - 1}]
dict for {c list} $channels {
    set span [dict create]
    foreach {net x} $list {
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set intervals {}
    dict for {net ab} $span {
        lassign $ab a b
        if {$b - $a < 0.3} {
            set b [expr {$a + 0.3}]
        }
        lappend intervals [list $net [expr {$a - 0.25}] [expr {$b + 0.25}] [expr {$b - $a}]]
    }
    set used {}
    foreach item [lsort -real -index 3 $intervals] {
        lassign $item net a b
        set chosen -1
        for {set t 0} {$t < [llength $used]} {incr t} {
            set free 1
            foreach other [lindex $used $t] {
                lassign $other c1 c2
                if {$a < $c2 + 0.9 && $c1 < $b + 0.9} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $used]
            lappend used {}
        }
        lset used $chosen [concat [lindex $used $chosen] [list [list $a $b]]]
        dict set tracks $c $net [list $chosen $a $b]
    }
    set n [llength $used]
    dict set depth $c $n
    if {$c == $mos_row - 1} {
        dict for {net item} [dict get $tracks $c] {
            lset item 0 [expr {$n - 1 - [lindex $item 0]}]
            dict set tracks $c $net $item
        }
    }
}

# heights from the top down
proc row_extent {row} {
    set top 0
    set bottom 0
    foreach part [lindex $row 1] {
        if {[lindex $row 0] eq "mim"} {
            set top [expr {max($top, [dict get $part y2] + 1.2)}]
            set bottom -1.25
        } else {
            set top [expr {max($top, [lindex [dict get $part ring] 3])}]
            set gate [dict get $part gatebox]
            set top [expr {max($top, [lindex $gate 1] + [dict get $part y] + 0.36)}]
            set bottom -0.56
        }
    }
    return [list $top $bottom]
}
set cursor 0
set base {}
set track_y [dict create]
for {set r 0} {$r < $count} {incr r} {
    lassign [row_extent [lindex $layout $r]] high low
    set y [expr {$cursor - $high}]
    lappend base $y
    set cursor [expr {$y + $low - 0.8}]
    set n 0
    if {[dict exists $depth $r]} {
        set n [dict get $depth $r]
    }
    for {set t 0} {$t < $n} {incr t} {
        dict set track_y $r $t [expr {$cursor - 1.2 * $t}]
    }
    set cursor [expr {$cursor - 1.2 * $n + 0.1}]
}

proc track {c net} {
    global tracks track_y
    set t [lindex [dict get $tracks $c $net] 0]
    return [dict get $track_y $c $t]
}

# top cell
load $top -silent
box 0um 0um 0um 0um

for {set r 0} {$r < $count} {incr r} {
    set row [lindex $layout $r]
    set y0 [lindex $base $r]
    foreach part [lindex $row 1] {
        set x [dict get $part x]
        set y [expr {[dict get $part y] + $y0}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell [dict get $part cell] child 0 0
        if {[dict exists $part mirror] && [dict get $part mirror]} {
            sideways
        }

        if {[lindex $row 0] eq "mos"} {
            # gate contact
            lassign [dict get $part gatebox] g1 g2 g3 g4
            set gx [expr {$x + ($g1 + $g3) / 2.0}]
            set gy [expr {$y + $g2 + 0.16}]
            via1 $gx $gy

            # source and drain down past the ring, jogged out to their stubs
            foreach key {sourcebox drainbox} index {1 2} {
                lassign [dict get $part $key] s1 s2 s3 s4
                set pin [lindex [dict get $part pins] $index]
                set stub [lindex $pin 1]
                set jog [expr {$y0 - 0.4}]
                rect metal1 [expr {$x + $s1}] [expr {$jog - 0.16}] [expr {$x + $s3}] [expr {$y + $s2 + 0.01}]
                rect metal1 [expr {min($stub - 0.16, $x + $s1)}] [expr {$jog - 0.16}] \
                    [expr {max($stub + 0.16, $x + $s3)}] [expr {$jog + 0.16}]
                via1 $stub $jog
            }
        }

        foreach pin [dict get $part pins] {
            lassign $pin net px py direction layer
            set c [expr {$direction eq "down" ? $r : $r - 1}]
            set ty [track $c $net]
            set py [expr {$py + $y0}]
            if {[lindex $row 0] eq "mos" && [llength $pin] > 5} {
                set py [expr {$y0 - 0.4}]
            } elseif {[lindex $row 0] eq "mos"} {
                lassign [dict get $part gatebox] g1 g2 g3 g4
                set py [expr {$y + $g2 + 0.16}]
            }
            if {$layer eq "metal2"} {
                vertical metal2 $px $py $ty 0.2
                via2 $px $ty
            } else {
                vertical metal4 $px $py $ty 0.4
                via3 $px $ty
            }
        }
    }

    # rings of a group joined along their bottom sides, wells merged
    if {[lindex $row 0] eq "mos"} {
        set previous ""
        set group_wells {}
        foreach part [lindex $row 1] {
            lassign [dict get $part ring] a b c d
            set model [dict get $part model]
            set body [dict get $part body]
            if {$previous ne "" && [lindex $previous 1] eq $body} {
                rect li [expr {[lindex $previous 0] - 0.1}] [expr {$y0 + 0}] [expr {$a + 0.1}] [expr {$y0 + 0.17}]
            }
            set previous [list $c $body]
            if {[dict get $part haswell]} {
                lassign [dict get $part well] w1 w2 w3 w4
                set x [dict get $part x]
                set y [expr {[dict get $part y] + $y0}]
                dict lappend group_wells $body [list [expr {$x + $w1}] [expr {$y + $w2}] [expr {$x + $w3}] [expr {$y + $w4}]]
            }
        }
        set spans {}
        foreach part [lindex $row 1] {
            if {[dict get $part haswell]} {
                set x [dict get $part x]
                set y [expr {[dict get $part y] + $y0}]
                lassign [dict get $part well] w1 w2 w3 w4
                set box [list [expr {$x + $w1}] [expr {$y + $w2}] [expr {$x + $w3}] [expr {$y + $w4}]]
                set body [dict get $part body]
                if {[llength $spans] && [lindex $spans end 0] eq $body} {
                    lassign [lindex $spans end] name e1 e2 e3 e4
                    lset spans end [list $name [expr {min($e1, [lindex $box 0])}] [expr {min($e2, [lindex $box 1])}] \
                        [expr {max($e3, [lindex $box 2])}] [expr {max($e4, [lindex $box 3])}]]
                } else {
                    lappend spans [list $body {*}$box]
                }
            } else {
                lappend spans {}
            }
        }
        foreach span $spans {
            if {[llength $span]} {
                lassign $span name e1 e2 e3 e4
                rect nwell $e1 $e2 $e3 $e4
            }
        }
    }
}

# body taps
foreach tap $taps {
    lassign $tap r net ring
    set y0 [lindex $base $r]
    lassign $ring a b c d
    set x [expr {$a - 0.5}]
    set cx [expr {$a + 0.085}]
    set cy [expr {$y0 + 0.085}]
    mcon $cx $cy
    rect metal1 [expr {$x - 0.16}] [expr {$cy - 0.145}] [expr {$cx + 0.145}] [expr {$cy + 0.145}]
    rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.56}] [expr {$x + 0.16}] [expr {$cy + 0.145}]
    via1 $x [expr {$y0 - 0.4}]
    set ty [track $r $net]
    vertical metal2 $x [expr {$y0 - 0.4}] $ty 0.2
    via2 $x $ty
}

# ramp straps and their links
foreach net {ramp_p ramp_n} {
    set x [dict get $ramp_x $net]
    set top_y -1e9
    foreach r {0 1 3} {
        set high 0
        foreach part [lindex $layout $r 1] {
            set high [expr {max($high, [dict get $part y2])}]
        }
        if {$r == 3} {
            set y [expr {[lindex $base $r] - 0.55}]
        } else {
            set y [expr {[lindex $base $r] + $high + 0.55}]
        }
        set top_y [expr {max($top_y, $y)}]
        set a $x
        set b $x
        foreach strap $straps {
            lassign $strap row name px py
            if {$row == $r && $name eq $net} {
                vertical metal4 $px [expr {$py + [lindex $base $r]}] $y 0.4
                set a [expr {min($a, $px)}]
                set b [expr {max($b, $px)}]
            }
        }
        rect metal4 [expr {$a - 0.2}] [expr {$y - 0.25}] [expr {$b + 0.2}] [expr {$y + 0.25}]
    }
    set ty [track 4 $net]
    via3 $x $ty
    vertical metal4 $x $ty $top_y 0.4
}

# channel tracks
dict for {c list} $tracks {
    dict for {net item} $list {
        lassign $item t a b
        set y [dict get $track_y $c $t]
        rect metal3 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
    }
}

# links
dict for {net link} $links {
    set x [dict get $link x]
    set ys {}
    foreach c [dict get $link channels] {
        set y [track $c $net]
        lappend ys $y
        via3 $x $y
    }
    vertical metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}

# ports on their first track
set ports {ramp_p ramp_n c0 c1 c2 c3 c4 ch rst rst_b thr thr_b ibias stop_b start_b vdd vss}
set index 0
foreach net $ports {
    incr index
    set found 0
    foreach c [lsort -integer [dict keys $tracks]] {
        if {[dict exists $tracks $c $net]} {
            lassign [dict get $tracks $c $net] t a b
            set y [dict get $track_y $c $t]
            box [um $a] [um [expr {$y - 0.2}]] [um [expr {$a + 0.4}]] [um [expr {$y + 0.2}]]
            label $net c metal3
            port make $index
            set found 1
            break
        }
    }
    if {!$found} {
        error "port $net is on no track"
    }
}

select top cell
set bbox [box values]
save $top
gds write [file join $build $top.gds]
puts "v2t bbox [box size]"
quit -noprompt
