package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return $path
}

# The measurement of bench/v2t.sp runs unchanged on ideal stand-ins for its three cells,
# behind the typical models that its phase drivers need.
proc stand_in {variant} {
    global root env
    set folder [file join $root build tests v2t_stand_in_$variant]
    file delete -force $folder
    file mkdir $folder
    set bench [open [file join $root bench v2t.sp]]
    gets $bench
    set body [read $bench]
    close $bench
    set cells [open [file join $root tests cases v2t_stand_in.spice]]
    set stand_ins [read $cells]
    close $cells
    set deck [open [file join $folder deck.sp] w]
    puts $deck "v2t measurement on stand-ins, variant $variant"
    puts $deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $deck ".temp 25\n.param vdd=1.8\n.param variant=$variant"
    puts $deck $stand_ins
    puts $deck $body
    close $deck
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec [tool timeout] 600 [tool ngspice] -b deck.sp 2>@1} output]
    } finally {
        cd $here
    }
    return [list $status $output]
}

# Each figure must match its expected value within 1% or 0.005, whichever is larger.
proc figures {output expected} {
    set wrong {}
    foreach {name value} $expected {
        if {![regexp -line "^$name = (\\S+)$" $output -> got] || ![string is double -strict $got]} {
            lappend wrong "$name missing"
        } elseif {abs($got - $value) > max(0.01*abs($value), 0.005)} {
            lappend wrong "$name $got"
        }
    }
    return $wrong
}

set common {start_delay_ns 0.5 stop_delay_ns 0.7 delay_ns 0.7 delay_difference_ns 0.2 slope_ratio 4
    v1_mv 200 v2_mv 450 delay_difference_worst_ns 0.3 delay_difference_spread_ns 0.2 delay_worst_ns 0.8}

test v2t-stand-in-0 {stop delay rising with the supply} -body {
    lassign [stand_in 0] status output
    list $status [figures $output [concat $common trip_drift_start_mv 3 trip_drift_stop_mv -5 trip_drift_mv -5]]
} -result {0 {}}

test v2t-stand-in-1 {stop delay falling with the supply, drifts swapped} -body {
    lassign [stand_in 1] status output
    list $status [figures $output [concat $common trip_drift_start_mv -6 trip_drift_stop_mv 4 trip_drift_mv -6]]
} -result {0 {}}

test v2t-stand-in-2 {start pair slower than stop pair} -body {
    lassign [stand_in 2] status output
    list $status [figures $output {start_delay_ns 0.9 stop_delay_ns 0.7 delay_ns 0.9
        delay_difference_ns -0.2 delay_difference_worst_ns 0.3 delay_difference_spread_ns 0.2
        delay_worst_ns 0.9}]
} -result {0 {}}

test v2t-stand-in-3 {stop pair never fires} -body {
    lassign [stand_in 3] status output
    list $status [regexp -line {^error: a crossing or an output edge is missing} $output]
} -result {1 1}

test v2t-stand-in-4 {start output low at the release} -body {
    lassign [stand_in 4] status output
    list $status [regexp -line {^error: start_b fell before the release} $output]
} -result {1 1}

cleanupTests
