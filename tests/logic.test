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

# Every run gets a fresh folder under build/tests.
proc run_folder {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# exec raises on a non-zero exit status, and timeout turns a hang into a failure.
proc run {folder seconds args} {
    set here [pwd]
    cd $folder
    try {
        return [exec [tool timeout] $seconds {*}$args 2>@1]
    } finally {
        cd $here
    }
}

proc build_cosim {} {
    run $::root 600 [tool make] -f rtl/build.mk build/cosim/trim_cosim.so
    set library [file join $::root build cosim trim_cosim.so]
    if {![file isfile $library]} {
        error "no $library after the build"
    }
    return $library
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\d+)$" $text -> value]} {
        error "no '$name = N' line in:\n$text"
    }
    return $value
}

test logic-cosim-1 {cosim library builds with vlnggen} -body {
    file isfile [build_cosim]
} -result 1

test logic-bench-1 {icarus testbench passes every check} -body {
    set folder [run_folder logic]
    run $folder 60 [tool iverilog] -g2012 -o trim_fsm_tb.vvp \
        [file join $root tests trim_fsm_tb.sv] [file join $root rtl trim_fsm.sv]
    set output [run $folder 300 [tool vvp] -n trim_fsm_tb.vvp]
    set lines [split [string trim $output] \n]
    if {![regexp {^(\d+) passed, (\d+) failed$} [lindex $lines end] -> passed failed]} {
        error "last line is not a summary:\n$output"
    }
    if {![regexp -line {^clocks per trim: (\d+) to (\d+)$} $output -> fewest most]} {
        error "no clocks line:\n$output"
    }
    list failed $failed checks [expr {$passed > 7000}] clocks [expr {$most <= 48}]
} -result {failed 0 checks 1 clocks 1}

test logic-smoke-1 {d_cosim smoke deck trims to the expected code} -body {
    build_cosim
    set folder [run_folder cosim_smoke]
    set output [run $folder 300 [tool ngspice] -b [file join $root tests cases cosim_smoke.sp]]
    if {[string match "*Cannot open*" $output] || [string match "*error:*" $output]} {
        error "smoke deck failed:\n$output"
    }
    set clocks [figure $output clocks]
    list code [figure $output code] clocks [expr {$clocks >= 37 && $clocks <= 48}]
} -result {code 11 clocks 1}

cleanupTests
