set cell cdl_core
set ports {s_p s_n out_p out_n vbn vbp vcm rst rst_b orst orst_b sh sh_b amp amp_b vdd vss}

# Device cells go to a folder of their own, emptied first, because Magic would read a
# cell left from an earlier run and the generator would then draw over it.
file delete -force build/layout/$cell
file mkdir build/layout/$cell
cd build/layout/$cell
snap internal

# geometry helpers, all in um on the 5 nm grid

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paintbox {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y half} {
    paintbox $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts are painted last, because metal painted over a contact in Magic replaces it.
set cuts {}

proc cut {layer x y half} {
    global cuts
    lappend cuts [list $layer $x $y $half]
}

proc mcon {x y} {
    square li $x $y 0.13
    square m1 $x $y 0.165
    cut mcon $x $y 0.085
}

proc via1 {x y} {
    square m1 $x $y 0.165
    square m2 $x $y 0.165
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.19
    cut via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    cut via3 $x $y 0.16
}

proc vertical {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    paintbox $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# rectangles of one layer in a saved cell, in um

proc shapes {name layer} {
    set file [open $name.mag]
    set current ""
    set found {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend found [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
        }
        if {$layer eq "bbox" && [regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend found [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
        }
    }
    close $file
    return $found
}

proc extent {boxes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach b $boxes {
        lassign $b bx0 by0 bx1 by1
        set x0 [expr {min($x0, $bx0)}]
        set y0 [expr {min($y0, $by0)}]
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc outline {name} {
    set all {}
    foreach layer {nwell pwell ndiff pdiff psubdiff nsubdiff poly locali metal1 metal3 metal4} {
        lappend all {*}[shapes $name $layer]
    }
    return [extent $all]
}

# device cells from the kit's generators, one for each kind and size

set made {}

proc device {kind w l {fingers 1}} {
    global made cell
    set name [string map {. p} ${cell}_${kind}_w${w}_l${l}_f${fingers}]
    if {[dict exists $made $name]} {
        return [dict get $made $name]
    }
    load $name -silent
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $fingers
    dict set parameters topc 0
    dict set parameters viasrc 0
    dict set parameters viadrn 0
    sky130::sky130_fd_pr__${kind}_draw $parameters
    save $name

    set contact [expr {[string match n* $kind] ? "ndiffc" : "pdiffc"}]
    set info [dict create name $name \
        columns [lsort -real -index 0 [shapes $name $contact]] \
        gates [shapes $name polycont] ring [lindex [shapes $name bbox] 0] outline [outline $name]]
    dict set made $name $info
    return $info
}

proc capacitor {side} {
    global made cell
    set name [string map {. p} ${cell}_mim_w${side}]
    if {[dict exists $made $name]} {
        return [dict get $made $name]
    }
    load $name -silent
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $side
    dict set parameters l $side
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    save $name
    set info [dict create name $name \
        bottom [extent [shapes $name metal3]] top [extent [shapes $name mimcapcontact]]]
    dict set made $name $info
    return $info
}

# devices: name, kind, w, l, drain, gate, source, body and fingers if not one
# Units of one schematic device carry a letter suffix, and LVS merges them back.
# Dummies (names starting with d) are shorted to their body and dropped by LVS.

set tubs {
    {xsha  nfet_01v8_lvt 3   0.15 s_p sh   s_n s_p}
    {xsha_dummy pfet_01v8 3.5 0.15 s_p sh_b s_p s_p}
    {xshb  nfet_01v8_lvt 3   0.15 s_n sh   s_p s_n}
    {xshb_dummy pfet_01v8 3.5 0.15 s_n sh_b s_n s_n}
}

set groups {
    bias {
        {xbnp  nfet_01v8_lvt 3 0.15 gnp rst vbn vss}
        {xbnn  nfet_01v8_lvt 3 0.15 gnn rst vbn vss}
        {xbppn nfet_01v8_lvt 4 0.15 gpp rst vbp vss}
        {xbpnn nfet_01v8_lvt 4 0.15 gpn rst vbp vss}
    }
    npair {
        {xrnp  nfet_01v8 1   0.15 snp rst vss vss}
        {xrnn  nfet_01v8 1   0.15 snn rst vss vss}
        {dn1   nfet_01v8 5.25 0.5 vss vss vss vss 2}
        {xmnpa nfet_01v8 5.25 0.5 dnp gnp snp vss 2}
        {xmnna nfet_01v8 5.25 0.5 dnn gnn snn vss 2}
        {xmnnb nfet_01v8 5.25 0.5 dnn gnn snn vss 2}
        {xmnpb nfet_01v8 5.25 0.5 dnp gnp snp vss 2}
        {dn2   nfet_01v8 5.25 0.5 vss vss vss vss 2}
        {xcnp  nfet_01v8 0.5 0.15 dnp rst vss vss}
        {xcnn  nfet_01v8 0.5 0.15 dnn rst vss vss}
    }
    nswitch {
        {xanpn nfet_01v8_lvt 4 0.15 dnp amp out_p vss}
        {xannn nfet_01v8_lvt 4 0.15 dnn amp out_n vss}
        {xropn nfet_01v8_lvt 3 0.15 out_p orst vcm vss}
        {xronn nfet_01v8_lvt 3 0.15 out_n orst vcm vss}
        {xappn nfet_01v8_lvt 4 0.15 dpp amp out_p vss}
        {xapnn nfet_01v8_lvt 4 0.15 dpn amp out_n vss}
    }
    pswitch {
        {xanpp pfet_01v8_lvt 10 0.35 dnp amp_b out_p vdd}
        {xannp pfet_01v8_lvt 10 0.35 dnn amp_b out_n vdd}
        {xropp pfet_01v8_lvt 6  0.35 out_p orst_b vcm vdd}
        {xronp pfet_01v8_lvt 6  0.35 out_n orst_b vcm vdd}
        {xappp pfet_01v8_lvt 10 0.35 dpp amp_b out_p vdd}
        {xapnp pfet_01v8_lvt 10 0.35 dpn amp_b out_n vdd}
        {xcpp  pfet_01v8 0.5 0.15 dpp rst_b vdd vdd}
        {xcpn  pfet_01v8 0.5 0.15 dpn rst_b vdd vdd}
    }
    dummy1 {{dp1 pfet_01v8 5.25 0.5 vdd vdd vdd vdd 2}}
    pair1 {{xmppa pfet_01v8 5.25 0.5 dpp gpp spp spp 4}}
    pair2 {{xmpna pfet_01v8 5.25 0.5 dpn gpn spn spn 4}}
    pair3 {{xmpnb pfet_01v8 5.25 0.5 dpn gpn spn spn 4}}
    pair4 {{xmppb pfet_01v8 5.25 0.5 dpp gpp spp spp 4}}
    dummy2 {{dp2 pfet_01v8 5.25 0.5 vdd vdd vdd vdd 2}}
    pbias {
        {xrpp  pfet_01v8 2   0.15 spp rst_b vdd vdd}
        {xrpn  pfet_01v8 2   0.15 spn rst_b vdd vdd}
        {xbppp pfet_01v8 4   0.15 gpp rst_b vbp vdd}
        {xbpnp pfet_01v8 4   0.15 gpn rst_b vbp vdd}
    }
}

# Each unit of the pmos pair has its own n-well on its own source, so that both
# sources carry equal well capacitance, and the dummies sit in wells on vdd.
# Rings of one group stand 0.3 um apart, because merged rings from two cells
# would carry two unaligned contact arrays.
# Gaps between groups: ring tap to n-well, and n-well to n-well of another net.
set gaps {
    bias 1.0 npair 0.3 nswitch 0.3 pswitch 1.0 dummy1 1.5
    pair1 1.5 pair2 1.5 pair3 1.5 pair4 1.5 dummy2 1.5 pbias 1.5
}

# stubs and tracks

set stubs {}

proc stub {x y channel net} {
    global stubs trackx
    lappend stubs [list $x $y $channel $net]
    lappend trackx($channel,$net) $x
}

proc occupied {x ylo yhi} {
    global stubs_drawn
    foreach s $stubs_drawn {
        lassign $s sx s0 s1
        if {abs($sx - $x) < 0.5 && $s0 < $yhi + 0.3 && $s1 > $ylo - 0.3} {
            return 1
        }
    }
    return 0
}

# device row

load $cell -silent
box values 0 0 0 0

proc place {info x y} {
    global cell
    load $cell
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell [dict get $info name] child 0 0 parent [grid $x]um [grid $y]um
}

# The contact columns carry local interconnect only, with one contact to metal 1 at
# their top, because a metal 1 strip along them doubled their coupling to the well
# below. The terminals rise above the guard ring before the first via, the columns
# staggered so that their pads clear each other at 0.15 um length. With several
# fingers the outer columns are sources, which keeps the drain area to a minimum.
proc terminals {entry info x y} {
    lassign $entry name kind w l drain gate source body
    lassign [dict get $info ring] rx0 ry0 rx1 ry1
    set top [expr {$y + $ry1}]
    set columns [dict get $info columns]
    if {[llength $columns] == 2} {
        set nets [list $drain $source]
    } else {
        set nets {}
        foreach column $columns {
            lappend nets [expr {[llength $nets] % 2 ? $drain : $source}]
        }
    }
    set index 0
    foreach column $columns net $nets {
        lassign $column cx0 cy0 cx1 cy1
        set cx [expr {$x + ($cx0 + $cx1) / 2.0}]
        set vy [expr {$top + 0.55 + 0.5 * $index}]
        paintbox m1 [expr {$cx - 0.115}] [expr {$y + $cy1 - 0.2}] [expr {$cx + 0.115}] $vy
        square m1 $cx [expr {$y + $cy1 - 0.085}] 0.145
        cut mcon $cx [expr {$y + $cy1 - 0.085}] 0.085
        via1 $cx $vy
        stub $cx $vy top $net
        incr index
    }
    foreach contact [dict get $info gates] {
        lassign $contact gx0 gy0 gx1 gy1
        set gx [expr {$x + ($gx0 + $gx1) / 2.0}]
        set gy [expr {$y + ($gy0 + $gy1) / 2.0}]
        set vy [expr {$y + $ry0 - 0.55}]
        paintbox m1 [expr {$gx - 0.115}] $vy [expr {$gx + 0.115}] $gy
        via1 $gx $vy
        stub $gx $vy bottom $gate
    }
    set tx [expr {$x + $rx0}]
    mcon $tx $top
    via1 $tx $top
    stub $tx $top top $body
}

set cursor 0.0

# input-plate short, each half in its own tub on its plate
# The deep n-well is grown 1.65 um past the nfet's ring, which leaves 0.6 um from the
# ring to the n-well ring and the 1.03 um that the n-well must overlap inside it.
foreach {nfet pfet} $tubs {
    set ninfo [device [lindex $nfet 1] [lindex $nfet 2] [lindex $nfet 3]]
    set pinfo [device [lindex $pfet 1] [lindex $pfet 2] [lindex $pfet 3]]
    lassign [dict get $ninfo outline] nx0 ny0 nx1 ny1
    lassign [dict get $ninfo ring] rx0 ry0 rx1 ry1
    set x [expr {$cursor + 0.5 + 1.65 - $nx0}]
    set y [expr {-$ry0}]
    place $ninfo $x $y
    terminals $nfet $ninfo $x $y
    set d0 [expr {$x + $nx0 - 1.65}]
    set d1 [expr {$x + $nx1 + 1.65}]
    set e0 [expr {$y + $ny0 - 1.65}]
    set e1 [expr {$y + $ny1 + 1.65}]
    paintbox dnwell $d0 $e0 $d1 $e1
    paintbox nwell [expr {$d0 - 0.5}] [expr {$e0 - 0.5}] [expr {$d1 + 0.5}] [expr {$e0 + 1.05}]
    paintbox nwell [expr {$d0 - 0.5}] [expr {$e1 - 1.05}] [expr {$d1 + 0.5}] [expr {$e1 + 0.5}]
    paintbox nwell [expr {$d0 - 0.5}] [expr {$e0 - 0.5}] [expr {$d0 + 1.05}] [expr {$e1 + 0.5}]
    paintbox nwell [expr {$d1 - 1.05}] [expr {$e0 - 0.5}] [expr {$d1 + 0.5}] [expr {$e1 + 0.5}]

    # The dummy pfet's own n-well overlaps the ring, so its tap ties ring and deep
    # n-well to the plate as well.
    lassign [dict get $pinfo outline] px0 py0 px1 py1
    lassign [dict get $pinfo ring] qx0 qy0 qx1 qy1
    set x [expr {$d1 + 0.5 - 0.6 - $px0}]
    set y [expr {-$qy0}]
    place $pinfo $x $y
    terminals $pfet $pinfo $x $y
    set cursor [expr {$x + $px1 + 4.6}]
}
set cursor [expr {$cursor - 4.6 + 1.0}]

foreach {group entries} $groups {
    set cursor [expr {$cursor + [dict get $gaps $group]}]
    set previous {}
    foreach entry $entries {
        set info [device {*}[lrange $entry 1 3] {*}[lrange $entry 8 8]]
        lassign [dict get $info outline] ox0 oy0 ox1 oy1
        lassign [dict get $info ring] rx0 ry0 rx1 ry1
        if {$previous eq ""} {
            set x [expr {$cursor - $ox0}]
        } else {
            set x [expr {$previous + 0.47 - $rx0}]
        }
        set y [expr {-$ry0}]
        place $info $x $y
        terminals $entry $info $x $y
        set previous [expr {$x + $rx1}]
        set cursor [expr {$x + $ox1}]
    }
}

# channel tracks, nearest the devices first

# Nets that move together share a group, and vss shields stand between groups.
set order {
    top {vdd vss vcm dnp dpp out_p shield out_n dpn dnn shield spp snn shield snp spn shield vbn vbp shield gnp gpp s_p shield s_n gpn gnn shield}
    bottom {gnp gpp shield gnn gpn shield vss rst rst_b orst orst_b amp amp_b sh sh_b vdd}
}
set pitch 1.0

set highest -1e9
set lowest 1e9
foreach s $stubs {
    lassign $s x y channel
    if {$channel eq "top"} {
        set highest [expr {max($highest, $y)}]
    } else {
        set lowest [expr {min($lowest, $y)}]
    }
}

set tracky {}
set shields {top {} bottom {}}
foreach channel {top bottom} start [list [expr {$highest + 1.0}] [expr {$lowest - 1.0}]] step [list $pitch -$pitch] {
    set next $start
    foreach net [dict get $order $channel] {
        if {$net eq "shield"} {
            dict lappend shields $channel $next
        } elseif {[info exists trackx($channel,$net)]} {
            dict set tracky $channel $net $next
        } else {
            continue
        }
        set next [expr {$next + $step}]
    }
    set end($channel) $next
}
set channeltop $end(top)
foreach key [array names trackx] {
    lassign [split $key ,] channel net
    if {![dict exists $tracky $channel $net]} {
        error "net $net has no track in the $channel channel"
    }
}

# device stubs

set stubs_drawn {}
foreach s $stubs {
    lassign $s x y channel net
    set ty [dict get $tracky $channel $net]
    vertical m2 $x $y $ty 0.2
    via2 $x $ty
    lappend stubs_drawn [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
}

proc freecolumn {from to ylo yhi} {
    for {set x $from} {$x <= $to} {set x [expr {$x + 0.05}]} {
        if {![occupied $x $ylo $yhi]} {
            return [grid $x]
        }
    }
    error "no free column between $from and $to"
}

proc capstub {x0 x1 y net} {
    global tracky trackx stubs_drawn
    set ty [dict get $tracky top $net]
    set x [freecolumn $x0 $x1 $ty $y]
    vertical m2 $x $y $ty 0.2
    via2 $x $ty
    lappend trackx(top,$net) $x
    lappend stubs_drawn [list $x $ty $y]
    return $x
}

# capacitors above the top channel
# Every unit is drawn from one cell in one orientation, so the two degeneration
# capacitors see the same bottom-plate edges. Their eight units alternate A B B A B A A B.

set capbase [expr {$channeltop + 3.2}]
set caps {
    {xccnp 15.66 s_p gnp}
    {xccpp 15.66 s_p gpp}
    {xccnn 15.66 s_n gnn}
    {xccpn 15.66 s_n gpn}
    {xkp 2.678 gnp dpp}
    {xkn 2.678 gnn dpn}
    {xcd1a 10.34 spp snn}
    {xcd2a 10.34 spn snp}
    {xcd2b 10.34 spn snp}
    {xcd1b 10.34 spp snn}
    {xcd2c 10.34 spn snp}
    {xcd1c 10.34 spp snn}
    {xcd1d 10.34 spp snn}
    {xcd2d 10.34 spn snp}
}

set cursor 2.0
foreach cap $caps {
    lassign $cap name side topnet bottomnet
    set info [capacitor $side]
    lassign [dict get $info bottom] bx0 by0 bx1 by1
    lassign [dict get $info top] tx0 ty0 tx1 ty1
    set x [expr {$cursor - $bx0}]
    set y [expr {$capbase - $by0}]
    place $info $x $y
    set plate [expr {$y + $by0}]

    # bottom plate through an m3 tab below its left half
    set bx [expr {$x + $bx0 + 0.5}]
    set bx [capstub $bx [expr {$x + ($bx0 + $bx1) / 2.0 - 1.5}] [expr {$plate - 0.6}] $bottomnet]
    paintbox m3 [expr {$bx - 0.2}] [expr {$plate - 0.8}] [expr {$bx + 0.2}] [expr {$plate + 0.2}]
    via2 $bx [expr {$plate - 0.6}]

    # top plate through a metal 4 strip and a via stack below its right half
    # The stack stands 1.6 um below the plate, clear of the 1.2 um and 1.34 um that
    # the MIM rules keep between a bottom plate or a cap and other metal 3.
    set vy [expr {$plate - 1.6}]
    set tx [expr {$x + ($tx0 + $tx1) / 2.0 + 0.4}]
    set tx [capstub $tx [expr {$x + $tx1 - 0.3}] [expr {$vy - 0.5}] $topnet]
    paintbox m4 [expr {$tx - 0.2}] [expr {$vy - 0.2}] [expr {$tx + 0.2}] [expr {$y + $ty0 + 0.3}]
    via3 $tx $vy
    paintbox m3 [expr {$tx - 0.2}] [expr {$vy - 0.7}] [expr {$tx + 0.2}] [expr {$vy + 0.2}]
    via2 $tx [expr {$vy - 0.5}]

    set cursor [expr {$x + $bx1 + 1.5}]
}

# nets on both channels meet on metal 2 across the device row, near their stubs

foreach net [dict keys [dict get $tracky bottom]] {
    if {[dict exists $tracky top $net]} {
        set y0 [dict get $tracky bottom $net]
        set y1 [dict get $tracky top $net]
        set xs [concat $trackx(top,$net) $trackx(bottom,$net)]
        set middle [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set x [freecolumn $middle [expr {$middle + 60}] $y0 $y1]
        vertical m2 $x $y0 $y1 0.2
        via2 $x $y0
        via2 $x $y1
        lappend stubs_drawn [list $x $y0 $y1]
        lappend trackx(top,$net) $x
        lappend trackx(bottom,$net) $x
    }
}

# shields span their channel and meet vss at its left end

foreach channel {top bottom} {
    set all {}
    foreach key [array names trackx $channel,*] {
        lappend all {*}$trackx($key)
    }
    set x0 [expr {[tcl::mathfunc::min {*}$all] - 1.0}]
    set x1 [expr {[tcl::mathfunc::max {*}$all] + 0.3}]
    set xv [expr {$x0 - 0.6}]
    set ys [dict get $shields $channel]
    foreach y $ys {
        paintbox m3 [expr {$xv - 0.2}] [expr {$y - 0.19}] $x1 [expr {$y + 0.19}]
        via2 $xv $y
    }
    lappend ys [dict get $tracky $channel vss]
    vertical m2 $xv [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.2
    via2 $xv [dict get $tracky $channel vss]
    lappend trackx($channel,vss) $xv
}

# tracks and port labels

foreach key [lsort [array names trackx]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $trackx($key)]
    set ty [dict get $tracky $channel $net]
    paintbox m3 [expr {[lindex $xs 0] - 1.0}] [expr {$ty - 0.19}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.19}]

    # neighbouring pads of one net are joined, so that they leave no narrow gap
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.8} {
            paintbox m2 $a [expr {$ty - 0.19}] $b [expr {$ty + 0.19}]
        }
    }
    dict set trackleft $channel $net [expr {[lindex $xs 0] - 0.8}]
}

foreach c $cuts {
    square {*}$c
}

set index 1
foreach port $ports {
    set channel [expr {[dict exists $tracky top $port] ? "top" : "bottom"}]
    set ty [dict get $tracky $channel $port]
    set tx [dict get $trackleft $channel $port]
    box values [grid [expr {$tx - 0.15}]]um [grid [expr {$ty - 0.15}]]um [grid [expr {$tx + 0.15}]]um [grid [expr {$ty + 0.15}]]um
    label $port c metal3
    port make $index
    incr index
}

# write

select top cell
set bbox [box values]
puts "$cell: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] um by [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"
save $cell
gds write ../$cell.gds
quit -noprompt
