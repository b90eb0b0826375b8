package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout extract.tcl]

set schematic [join {
    ".subckt block a b vss"
    "xm a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "xtub vss a sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=26"
    "xwell vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=50"
    ".ends block"
} \n]

set extracted [join {
    ".subckt block a b vss"
    "X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "Cw1 a b 1e-15"
    "Cw2 vss a 2e-14"
    "Cw3 b vss 1.5e-14"
    ".ends"
} \n]

test split-known "both junction models leave the schematic, the transistor stays" -body {
    set parts [split_result [extract::split_junctions $schematic]]
} -setup {
    proc split_result {parts} {
        list [llength [split [dict get $parts lvs] \n]] \
            [lmap junction [dict get $parts junctions] {list [dict get $junction name] [dict get $junction cathode] [dict get $junction area]}]
    }
} -result {3 {{xtub a 40.0} {xwell b 100.0}}}

test merge-known "120 aF/um2 under each junction comes off the capacitor of its net to vss" -body {
    set parts [extract::split_junctions $schematic]
    set merged [extract::merge $extracted [dict get $parts junctions]]
    list [lindex [split $merged \n] 3] [lindex [split $merged \n] 4] [llength [regexp -all -inline {parasitic__diode} $merged]]
} -result {{Cw2 vss a 1.52e-14} {Cw3 b vss 3e-15} 2}

test merge-order "the nets of a capacitor count in either order" -body {
    set junctions [list [dict create name x anode vss cathode b area 100.0 line "x vss b m"]]
    set forward [extract::merge [string map {"Cw3 b vss" "Cw3 vss b"} $extracted] $junctions]
    set reverse [extract::merge $extracted $junctions]
    list [lindex [split $forward \n] 4] [lindex [split $reverse \n] 4]
} -result {{Cw3 vss b 3e-15} {Cw3 b vss 3e-15}}

test merge-before-ends "the junction models go inside the subcircuit" -body {
    set parts [extract::split_junctions $schematic]
    lrange [split [extract::merge $extracted [dict get $parts junctions]] \n] end-2 end
} -result {{xtub vss a sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=26} {xwell vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=50} .ends}

test merge-no-capacitor "a junction whose net has no capacitor to vss fails" -body {
    set parts [extract::split_junctions $schematic]
    extract::merge [string map {"Cw3 b vss" "Cw3 b a"} $extracted] [dict get $parts junctions]
} -returnCodes error -match glob -result {no capacitor from b to vss for xwell}

test merge-too-small "a well larger than its net's capacitance fails" -body {
    set junctions [list [dict create name x anode vss cathode b area 200.0 line "x vss b m"]]
    extract::merge $extracted $junctions
} -returnCodes error -match glob -result {*holds less than the well under x}

test split-missing-area "a junction model without its area fails" -body {
    extract::split_junctions "xtub vss a sky130_fd_pr__model__parasitic__diode_ps2dn perim=26"
} -returnCodes error -result {junction xtub has no area}

test split-garbled-area "a garbled area fails" -body {
    extract::split_junctions "xtub vss a sky130_fd_pr__model__parasitic__diode_ps2dn area=4o perim=26"
} -returnCodes error -match glob -result {area of xtub is not a number*}

test merge-no-ends "an extraction without .ends fails" -body {
    extract::merge [join [lrange [split $extracted \n] 0 end-1] \n] {}
} -returnCodes error -result {the extracted netlist has no .ends}

cleanupTests
