package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch within within

# statistics

test mean-known {} -body {
    measure::mean {1 2 3 4}
} -result 2.5

test mean-empty {} -body {
    measure::mean {}
} -returnCodes error -result {values is empty}

test mean-garbled {} -body {
    measure::mean {1 2x 3}
} -returnCodes error -match glob -result {*not a number: "2x"}

test stdev-sample {} -body {
    measure::stdev {2 4 4 4 5 5 7 9}
} -match within -result {2.13809 1e-5}

test stdev-single {} -body {
    measure::stdev {3.0}
} -returnCodes error -match glob -result {*at least 2 values*}

test stdev-nan {} -body {
    measure::stdev {1 nan 3}
} -returnCodes error -match glob -result {*not a number: "nan"}

# simulator output

set output {
Circuit: rc time constant

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 526

  Measurements for Transient Analysis

tau                 =   1.00000e-06
vmax                =  9.932623e-01 at=  5.000000e-06
x = -3.000000e+00
Gain = 3.01
offset = abc
drift = nan
Total analysis time (seconds) = 0.00770703
}

test figure-meas {} -body {
    measure::figure [measure::figures $output] tau
} -match within -result {1e-6 1e-15}

test figure-trailing {} -body {
    measure::figure [measure::figures $output] vmax
} -result 0.9932623

test figure-print {} -body {
    list [measure::figure [measure::figures $output] x] [measure::figure [measure::figures $output] gain]
} -result {-3.0 3.01}

test figure-other-lines {} -body {
    lsort [dict keys [measure::figures $output]]
} -result {drift gain offset tau vmax x}

test figure-missing {} -body {
    measure::figure [measure::figures $output] trise
} -returnCodes error -result {figure trise is missing from the simulator output}

test figure-text {} -body {
    measure::figure [measure::figures $output] offset
} -returnCodes error -match glob -result {figure offset is not a number*}

test figure-nan {} -body {
    measure::figure [measure::figures $output] drift
} -returnCodes error -match glob -result {figure drift is not a number*}

test figures-none {} -body {
    measure::figures "Circuit: empty\nNo. of Data Rows : 0\n"
} -returnCodes error -match glob -result {no figures*}

test figures-conflict {} -body {
    measure::figures "tau = 1e-6\ntau = 2e-6\n"
} -returnCodes error -match glob -result {figure tau is printed twice*}

test figures-same-value-two-forms {} -body {
    expr {[measure::figure [measure::figures "out = -9.36439e-02\nout                 =  -9.364390e-02\n"] out] == -0.0936439}
} -result 1

test failures-found {} -body {
    measure::failures "tau = 1\nError: measure  bad  when(WHEN) : out of interval\n .meas tran bad when v(out)=2 failed!\ndoAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\nerror: no such vector\nWarning: vector x\n"
} -result {{Error: measure  bad  when(WHEN) : out of interval} {.meas tran bad when v(out)=2 failed!} {doAnalyses: TRAN:  Timestep too small} {simulation(s) aborted} {error: no such vector}}

test failures-unknown-command {} -body {
    measure::failures "ngspice 3 -> foo\nfoo: no such command available in ngspice\nx = 1"
} -result {{foo: no such command available in ngspice}}

test failures-none {} -body {
    measure::failures $output
} -result {}

# running ngspice

set scratch [file join $root build tests measure-[pid]]
file delete -force $scratch
file mkdir $scratch

proc deck {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    return $folder
}

set rc {rc time constant
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.tran 10n 5u
.meas tran tau when v(out)=0.6321205588
.control
set num_threads=1
.endc
.end}

test ngspice-rc {} -body {
    set folder [deck rc $rc]
    measure::figure [measure::figures [measure::run_ngspice $folder rc.sp 60]] tau
} -match within -result {1e-6 1e-8}

test ngspice-meas-failed {} -body {
    set folder [deck meas [string map {0.6321205588 2} $rc]]
    measure::run_ngspice $folder meas.sp 60
} -returnCodes error -match glob -result {*reported errors*}

test ngspice-syntax {} -body {
    set folder [deck syntax "syntax\nr1 a 0 1k\nfoo bar\n.op\n.end"]
    measure::run_ngspice $folder syntax.sp 60
} -returnCodes error -match glob -result {*reported errors*bad syntax*}

test ngspice-status {} -body {
    set folder [deck status "status\nr1 a 0 1k\n.control\nset num_threads=1\nquit 3\n.endc\n.end"]
    measure::run_ngspice $folder status.sp 60
} -returnCodes error -match glob -result {*exited with status 3*}

test ngspice-timeout {} -body {
    set folder [deck slow [string map {{.tran 10n 5u} {.tran 1p 1 0 1p}} $rc]]
    measure::run_ngspice $folder slow.sp 1
} -returnCodes error -match glob -result {*timed out after 1.0 s}

test ngspice-no-deck {} -body {
    measure::run_ngspice $scratch nodeck.sp 60
} -returnCodes error -match glob -result {deck nodeck.sp does not exist*}

test ngspice-bad-bound {} -body {
    set folder [deck bound $rc]
    measure::run_ngspice $folder bound.sp 0
} -returnCodes error -match glob -result {time bound must be positive*}

# interactive ngspice

set charge {rc session
v1 in 0 1
r1 in out 1k
c1 out 0 1n
.end}

proc last {name} {
    return "print $name\[length(time)-1\]"
}

test session-resume {} -body {
    set folder [deck charge $charge]
    set session [measure::session_open $folder charge.sp 60]
    measure::session_send $session "stop when time > 2u\ntran 1n 10u 0 10n"
    set first [measure::session_send $session [last v(out)]]
    measure::session_send $session "alter v1 = 0\ndelete all\nstop when time > 5u\nresume"
    set second [measure::session_send $session [last v(out)]]
    measure::session_close $session
    regexp {= (\S+)} $first -> high
    regexp {= (\S+)} $second -> low
    format "%.3f %.4f" $high $low
} -result {1.000 0.0498}

test session-unknown-command {} -body {
    set folder [deck unknown $charge]
    set session [measure::session_open $folder unknown.sp 60]
    measure::session_send $session "foo bar"
} -returnCodes error -match glob -result {*reported errors*no such command*}

test session-failed-meas {} -body {
    set folder [deck session_meas $charge]
    set session [measure::session_open $folder session_meas.sp 60]
    measure::session_send $session "tran 1n 1u\nmeas tran late when v(out)=2"
} -returnCodes error -match glob -result {*reported errors*}

test session-timeout {} -body {
    set folder [deck session_slow $charge]
    set session [measure::session_open $folder session_slow.sp 1]
    measure::session_send $session "tran 1p 1 0 1p"
} -returnCodes error -match glob -result {*timed out}

test session-closed {} -body {
    set folder [deck closed $charge]
    set session [measure::session_open $folder closed.sp 60]
    measure::session_close $session
    measure::session_send $session "op"
} -returnCodes error -match glob -result {no open ngspice session*}

test session-no-deck {} -body {
    measure::session_open $scratch nodeck.sp 60
} -returnCodes error -match glob -result {deck nodeck.sp does not exist*}

test session-bad-bound {} -body {
    set folder [deck session_bound $charge]
    measure::session_open $folder session_bound.sp -1
} -returnCodes error -match glob -result {time bound must be positive*}

file delete -force $scratch

# signoff header

set header {.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option seed=7 reltol=1e-4
.temp -20
.param vdd=1.7
.param vddq=1.7
}

test header-retarget {} -body {
    measure::retarget_header $header 1.8 25
} -result {.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.option seed=7 reltol=1e-4
.temp 25.0
.param vdd=1.8
.param vddq=1.7
}

test header-no-temp {} -body {
    measure::retarget_header [string map {".temp -20\n" ""} $header] 1.8 25
} -returnCodes error -result {header has no ".temp T" line}

test header-two-vdd {} -body {
    measure::retarget_header "$header.param vdd=1.9\n" 1.8 25
} -returnCodes error -match glob -result {header has 2 ".param vdd=V" lines*}

test header-no-vdd {} -body {
    measure::retarget_header [string map {".param vdd=1.7\n" ""} $header] 1.8 25
} -returnCodes error -result {header has no ".param vdd=V" line}

test header-bad-vdd {} -body {
    measure::retarget_header $header 1.8V 25
} -returnCodes error -match glob -result {vdd is not a number*}

# trim search

proc linear_gain {offset slope code} {
    if {[dict exists $::called $code]} {
        error "code $code measured twice"
    }
    dict set ::called $code 1
    expr {$offset + $slope * $code}
}

proc search {target {offset 2.52} {slope 0.03} {lo 0} {hi 31}} {
    set ::called {}
    measure::search_code [list linear_gain $offset $slope] $target $lo $hi
}

test search-exact {} -body {
    set result [search 3.0]
    list [dict get $result code] [format %.4f [dict get $result gain]] [expr {[llength [dict get $result trials]] <= 6}]
} -result {16 3.0000 1}

test search-floor-nearer {} -body {
    dict get [search 3.011] code
} -result 16

test search-ceiling-nearer {} -body {
    dict get [search 3.019] code
} -result 17

test search-below {} -body {
    dict get [search 2.0] code
} -result 0

test search-above {} -body {
    dict get [search 4.0] code
} -result 31

test search-range {} -body {
    set result [search 3.0 2.52 0.03 4 12]
    list [dict get $result code] [lsort -integer [lmap pair [dict get $result trials] {lindex $pair 0}]]
} -result {12 {8 10 11 12}}

test search-trials {} -body {
    lmap pair [dict get [search 3.0] trials] {format "%d %.4f" {*}$pair}
} -result {{15 2.9700} {23 3.2100} {19 3.0900} {17 3.0300} {16 3.0000}}

test search-nan {} -body {
    measure::search_code {apply {code {return nan}}} 3.0 0 31
} -returnCodes error -match glob -result {gain at code 15 is not a number*}

test search-text {} -body {
    measure::search_code {apply {code {return "no gain"}}} 3.0 0 31
} -returnCodes error -match glob -result {gain at code 15 is not a number*}

test search-falling {} -body {
    search 3.0 3.48 -0.03
} -returnCodes error -match glob -result {gain does not rise with the code*}

test search-empty-range {} -body {
    search 3.0 2.52 0.03 9 8
} -returnCodes error -result {code range 9..8 is empty}

# held output gain

test held-gain {} -body {
    measure::held_gain 0.035 0.115 -0.035 -0.095
} -match within -result {3.0 1e-12}

test held-gain-order {} -body {
    measure::held_gain -0.035 -0.095 0.035 0.115
} -match within -result {3.0 1e-12}

test held-gain-inverted {} -body {
    measure::held_gain 0.035 -0.095 -0.035 0.115
} -match within -result {-3.0 1e-12}

test held-gain-equal-inputs {} -body {
    measure::held_gain 0.035 0.1 0.035 0.2
} -returnCodes error -match glob -result {inputs are equal*}

# least-squares slope and trim span

test slope-known {} -body {
    measure::slope {0 0.035 -0.035 0.07 -0.07} {0.004 0.109 -0.101 0.214 -0.206}
} -match within -result {3.0 1e-9}

test slope-order {} -body {
    measure::slope {-0.07 0.07 -0.035 0.035 0} {-0.206 0.214 -0.101 0.109 0.004}
} -match within -result {3.0 1e-9}

test slope-inverted {} -body {
    measure::slope {0 0.035 -0.035 0.07 -0.07} {0.004 -0.101 0.109 -0.206 0.214}
} -match within -result {-3.0 1e-9}

test slope-compressed-ends {} -body {
    measure::slope {0 0.035 -0.035 0.07 -0.07} {0 0.105 -0.105 0.196 -0.196}
} -match within -result {2.84 1e-9}

test slope-lengths {} -body {
    measure::slope {0 0.035 -0.035} {0 0.1}
} -returnCodes error -result {3 inputs against 2 outputs}

test slope-equal-inputs {} -body {
    measure::slope {0.035 0.035} {0.1 0.2}
} -returnCodes error -match glob -result {inputs are all equal*}

test slope-garbled {} -body {
    measure::slope {0 0.035 -0.035} {0 0.1 failed}
} -returnCodes error -match glob -result {*not a number: "failed"}

test slope-empty {} -body {
    measure::slope {} {}
} -returnCodes error -result {inputs is empty}

test span-down {} -body {
    measure::span_pct 2.52 3.0
} -match within -result {-16.0 1e-9}

test span-up {} -body {
    measure::span_pct 3.45 3.0
} -match within -result {15.0 1e-9}

test span-swapped {} -body {
    measure::span_pct 3.0 2.52
} -match within -result {19.0476 1e-4}

test span-zero-reference {} -body {
    measure::span_pct 2.5 0
} -returnCodes error -match glob -result {gains must be positive*}

test span-garbled {} -body {
    measure::span_pct nan 3.0
} -returnCodes error -match glob -result {*not a number: "nan"}

# harmonic distortion

proc tone {count cycles amplitudes} {
    set pi [expr {acos(-1)}]
    lmap index [lsearch -all [lrepeat $count 0] 0] {
        set value 0.9
        foreach {harmonic amplitude} $amplitudes {
            set value [expr {$value + $amplitude * sin(2 * $pi * $harmonic * $cycles * $index / $count + 0.3 * $harmonic)}]
        }
        set value
    }
}

test thd-known {} -body {
    measure::thd_dbc [tone 64 3 [list 1 0.07 2 [expr {0.07 * 10 ** -2.5}] 3 0.07e-3]] 3
} -match within -result {-49.586 0.05}

test thd-folded {} -body {
    measure::thd_dbc [tone 64 13 [list 1 0.07 2 [expr {0.07 * 10 ** -2.5}] 5 0.07e-3]] 13
} -match within -result {-49.586 0.05}

test thd-chosen-harmonics {} -body {
    measure::thd_dbc [tone 64 3 [list 1 0.07 2 [expr {0.07 * 10 ** -2.5}] 3 0.07e-3]] 3 {3}
} -match within -result {-60.0 0.05}

test thd-not-coprime {} -body {
    measure::thd_dbc [tone 64 4 {1 0.07}] 4
} -returnCodes error -match glob -result {*not coprime}

test thd-empty {} -body {
    measure::thd_dbc {} 3
} -returnCodes error -result {samples is empty}

test thd-short {} -body {
    measure::thd_dbc {1 2 3 4 5 6 7} 3
} -returnCodes error -match glob -result {record has 7 samples*}

test thd-garbled {} -body {
    measure::thd_dbc [lreplace [tone 64 3 {1 0.07}] 5 5 x] 3
} -returnCodes error -match glob -result {samples item 5 is not a number*}

test thd-onto-fundamental {} -body {
    measure::thd_dbc [tone 8 3 {1 0.07}] 3 {2 7}
} -returnCodes error -result {harmonic 7 folds onto the fundamental}

test thd-same-bin {} -body {
    measure::thd_dbc [tone 8 3 {1 0.07}] 3
} -returnCodes error -result {harmonics 3 and 5 fold onto the same bin 1}

test thd-onto-dc {} -body {
    measure::thd_dbc [tone 8 3 {1 0.07}] 3 {2 8}
} -returnCodes error -result {harmonic 8 folds onto DC}

# ripple error

set quiet {0.2095 0.2105 0.2098 0.2102}

test peak-first-positive {} -body {
    measure::peak_error {0.2160 0.2130 0.2080} $quiet 3.0
} -match within -result {0.002 1e-9}

test peak-last-negative {} -body {
    measure::peak_error {0.2130 0.2080 0.2040} $quiet 3.0
} -match within -result {0.002 1e-9}

test peak-negative-larger {} -body {
    measure::peak_error {0.2130 0.2040 0.2110} $quiet 3.0
} -match within -result {0.002 1e-9}

test peak-empty {} -body {
    measure::peak_error {} $quiet 3.0
} -returnCodes error -result {rippled samples is empty}

test peak-zero-gain {} -body {
    measure::peak_error {0.2130} $quiet 0
} -returnCodes error -match glob -result {gain must be positive*}

test peak-empty-quiet {} -body {
    measure::peak_error {0.2130} {} 3.0
} -returnCodes error -result {quiet samples is empty}

# held output linearity and memory

test input-referred {} -body {
    measure::input_referred 0.0009 3.0
} -match within -result {0.0003 1e-12}

test input-referred-zero-gain {} -body {
    measure::input_referred 0.0009 0
} -returnCodes error -match glob -result {gain must be positive*}

test input-referred-garbled {} -body {
    measure::input_referred 0.9m 3.0
} -returnCodes error -match glob -result {output is not a number*}

test linearity-expanding {} -body {
    measure::linearity 3.009 3.0
} -match within -result {0.003 1e-9}

test linearity-compressing {} -body {
    measure::linearity 3.0 3.009
} -match within -result {-0.0029910 1e-7}

test linearity-held-gains {} -body {
    measure::linearity [measure::held_gain 0.07 0.2135 -0.07 -0.2107] [measure::held_gain 0.035 0.106 -0.035 -0.104]
} -match within -result {0.01 1e-9}

test linearity-negative-gain {} -body {
    measure::linearity -3.0 3.0
} -returnCodes error -match glob -result {gains must be positive*}

test linearity-missing {} -body {
    measure::linearity "" 3.0
} -returnCodes error -match glob -result {gain at the larger input is not a number*}

test memory-known {} -body {
    measure::memory 0.0012 0.0009 3.0
} -match within -result {0.0001 1e-12}

test memory-swapped {} -body {
    measure::memory 0.0009 0.0012 3.0
} -match within -result {-0.0001 1e-12}

test memory-garbled {} -body {
    measure::memory 0.0012 x 3.0
} -returnCodes error -match glob -result {output after the negative sample is not a number*}

test memory-zero-gain {} -body {
    measure::memory 0.0012 0.0009 0
} -returnCodes error -match glob -result {gain must be positive*}

# supply step against a steady copy

test worst-first {} -body {
    set worst [measure::worst_difference {{0.2115 0.2100} {0.2104 0.2100} {0.2090 0.2095}}]
    format "%d %.6f" [dict get $worst index] [dict get $worst difference]
} -result {0 0.001500}

test worst-last-negative {} -body {
    set worst [measure::worst_difference {{0.2104 0.2100} {0.2090 0.2095} {0.2080 0.2100}}]
    format "%d %.6f" [dict get $worst index] [dict get $worst difference]
} -result {2 -0.002000}

test worst-own-reference {} -body {
    set worst [measure::worst_difference {{0.2104 0.2100} {0.2130 0.2140}}]
    format "%d %.6f" [dict get $worst index] [dict get $worst difference]
} -result {1 -0.001000}

test worst-empty {} -body {
    measure::worst_difference {}
} -returnCodes error -result {pairs is empty}

test worst-single-value {} -body {
    measure::worst_difference {{0.2104 0.2100} 0.2090}
} -returnCodes error -match glob -result {pair 1 is not a value and its reference*}

test worst-garbled {} -body {
    measure::worst_difference {{0.2104 0.2100} {0.2090 nan}}
} -returnCodes error -match glob -result {pair 1 reference is not a number*}

test delay-after-edge {} -body {
    measure::delay_after 50.05e-9 94.2e-9 50e-9
} -match within -result {44.15e-9 1e-15}

test delay-before-edge {} -body {
    measure::delay_after 50.05e-9 44.2e-9 50e-9
} -returnCodes error -match glob -result {event at * does not fall within the period*}

test delay-next-cycle {} -body {
    measure::delay_after 50.05e-9 144.2e-9 50e-9
} -returnCodes error -match glob -result {event at * does not fall within the period*}

test delay-missing {} -body {
    measure::delay_after 50.05e-9 {} 50e-9
} -returnCodes error -match glob -result {event time is not a number*}

# bench read-outs from a simulator log

set readouts [file join $root build tests readout-[pid]]
file delete -force $readouts

proc readout {script log {changes {}}} {
    set folder [file join $::readouts [incr ::readout_runs]]
    file mkdir $folder
    set channel [open [file join $::root tests cases $log]]
    set text [string map $changes [read $channel]]
    close $channel
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    set here [pwd]
    cd $::root
    try {
        set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join bench $script] 2>@1]
    } finally {
        cd $here
    }
    return [measure::figures $output]
}
set readout_runs 0

test held-readout {} -body {
    set figures [readout held.tcl held_run.log]
    lmap name {gain_70 gain_35 linearity_pct memory_signed_mv memory_mv} {measure::figure $figures $name}
} -result {3.03 3.0 1.0 0.1 0.1}

test held-readout-swapped {} -body {
    set figures [readout held.tcl held_run.log {out_after_pos out_after_neg out_after_neg out_after_pos}]
    lmap name {memory_signed_mv memory_mv} {measure::figure $figures $name}
} -result {-0.1 0.1}

test held-readout-missing {} -body {
    readout held.tcl held_run.log {in_neg35 in_neg34}
} -returnCodes error -match glob -result {*figure in_neg35 is missing*}

test stop-readout {} -body {
    measure::figure [readout stop_time.tcl stop_time_run.log] stop_ns
} -result 44.15

test stop-readout-next-cycle {} -body {
    readout stop_time.tcl stop_time_run.log {9.420000e-08 1.442000e-07}
} -returnCodes error -match glob -result {*does not fall within the period*}

test stop-readout-garbled {} -body {
    readout stop_time.tcl stop_time_run.log {9.420000e-08 nan}
} -returnCodes error -match glob -result {*figure stop is not a number*}

file delete -force $readouts

cleanupTests
