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

# The measurement of bench/v2t_bank.sp runs unchanged on ideal stand-ins for the bias, the
# replica and the v2t, which take the place of its includes, behind the typical models that
# its phase and code drivers need.
proc stand_in {variant} {
    global root env
    set folder [file join $root build tests v2t_bank_stand_in_$variant]
    file delete -force $folder
    file mkdir $folder
    set bench [open [file join $root bench v2t_bank.sp]]
    gets $bench
    set body [read $bench]
    close $bench
    set kept {}
    foreach line [split $body \n] {
        if {![string match {.include $ROOT/*} $line]} {
            lappend kept $line
        }
    }
    set cells [open [file join $root tests cases v2t_bank_stand_in.spice]]
    set stand_ins [read $cells]
    close $cells
    set deck [open [file join $folder deck.sp] w]
    puts $deck "v2t_bank measurement on stand-ins, variant $variant"
    puts $deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $deck ".temp 25\n.param vdd=1.8\n.param variant=$variant"
    puts $deck $stand_ins
    puts $deck [join $kept \n]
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

# Each figure must match its expected value within 0.5% or 0.005, whichever is larger.
proc figures {output expected} {
    set wrong {}
    foreach {name value} $expected {
        if {![regexp -line "^$name = (\\S+)$" $output -> got] || ![string is double -strict $got]} {
            lappend wrong "$name missing"
        } elseif {abs($got - $value) > max(0.005*abs($value), 0.005)} {
            lappend wrong "$name $got"
        }
    }
    return $wrong
}

test v2t-bank-stand-in-0 {carry step larger than the mean step} -body {
    lassign [stand_in 0] status output
    list $status [figures $output {window_0_ns 5 window_15_ns 7.4 window_16_ns 7.64
        window_31_ns 10.04 mean_step_ns 0.162581 carry_step_lsb 1.47619}]
} -result {0 {}}

test v2t-bank-stand-in-1 {carry step smaller than the mean step} -body {
    lassign [stand_in 1] status output
    list $status [figures $output {window_0_ns 5 window_15_ns 7.4 window_16_ns 7.48
        window_31_ns 9.88 mean_step_ns 0.157419 carry_step_lsb 0.508197}]
} -result {0 {}}

test v2t-bank-stand-in-2 {window falling with the code} -body {
    lassign [stand_in 2] status output
    list $status [regexp -line {^error: the window does not grow from code 0 to code 31} $output]
} -result {1 1}

test v2t-bank-stand-in-3 {stop never fires at code 31} -body {
    lassign [stand_in 3] status output
    list $status [regexp -line {^error: no stop edge before the next cycle at code 31} $output]
} -result {1 1}

test v2t-bank-stand-in-4 {start output low at the release} -body {
    lassign [stand_in 4] status output
    list $status [regexp -line {^error: an output was low at the release at code 0} $output]
} -result {1 1}

cleanupTests
