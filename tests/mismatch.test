package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench mismatch.tcl]

proc log {lines} {
    return [join $lines \n]
}

set cold_first [log {
    "search: code 12 gain 3.01"
    "code = 14"
    "gain = 3.00000"
    "temperature_1 = -20"
    "gain_1 = 2.90000"
    "temperature_2 = 25"
    "gain_2 = 3.00000"
    "temperature_3 = 85"
    "gain_3 = 3.09000"
}]

test run-known "each temperature keeps its own gain" -body {
    set run [mismatch::run_gains $cold_first]
    list [dict get $run code] [dict get $run gains]
} -result {14 {-20.0 2.9 25.0 3.0 85.0 3.09}}

test judge-known "spread of 0.19 is 6.33 percent of 3.0, inside the band" -body {
    set verdict [mismatch::judge {-20 2.90 25 3.00 85 3.09}]
    list [format %.3f [dict get $verdict spread_pct]] [dict get $verdict lowest] \
        [dict get $verdict highest] [dict get $verdict inside]
} -result {6.333 2.90 3.09 1}

test judge-order "the hot end low gives the same spread as the cold end low" -body {
    set forward [mismatch::judge {-20 2.95 25 3.00 85 3.10}]
    set reverse [mismatch::judge {-20 3.10 25 3.00 85 2.95}]
    list [format %.3f [dict get $forward spread_pct]] [format %.3f [dict get $reverse spread_pct]] \
        [dict get $reverse lowest] [dict get $reverse highest]
} -result {5.000 5.000 2.95 3.10}

test judge-high "a gain above 3.12 is outside, however small the spread" -body {
    dict get [mismatch::judge {-20 3.121 25 3.125 85 3.13}] inside
} -result 0

test judge-low "a gain under 2.88 is outside" -body {
    dict get [mismatch::judge {-20 2.879 25 2.95 85 3.0}] inside
} -result 0

test run-row-gains "the row's gain, printed once a point with different values, is left to the numbered gains" -body {
    set run [mismatch::run_gains [log {"code = 14" "vdd_1 = 1.8" "temperature_1 = -20" "gain_1 = 2.9"
        "gain = 2.9" "vdd_2 = 1.8" "temperature_2 = 85" "gain_2 = 3.1" "gain = 3.1"}]]
    list [dict get $run code] [dict get $run gains]
} -result {14 {-20.0 2.9 85.0 3.1}}

test run-missing-gain "a temperature without its gain fails" -body {
    mismatch::run_gains [log {"code = 3" "gain = 3.0" "temperature_1 = -20" "gain_1 = 2.9" "temperature_2 = 85"}]
} -returnCodes error -match glob -result {*gain_2*missing*}

test run-garbled "a garbled gain fails" -body {
    mismatch::run_gains [log {"code = 3" "temperature_1 = -20" "gain_1 = 2.9x" "temperature_2 = 85" "gain_2 = 3.0"}]
} -returnCodes error -match glob -result {*gain_1 is not a number*}

test run-one-temperature "a run without the extra temperatures fails" -body {
    mismatch::run_gains [log {"code = 3" "gain = 3.0"}]
} -returnCodes error -match glob -result {*fewer than two temperatures*}

test report-missing-sample "a sample folder with no log fails" -setup {
    set folder [file join $root build tests mismatch_folders]
    file delete -force $folder
    file mkdir [file join $folder tt_sample_1] [file join $folder tt_sample_2]
    set file [open [file join $folder tt_sample_1 command.log] w]
    puts $file $cold_first
    close $file
} -body {
    mismatch::report $folder 2
} -returnCodes error -match glob -result {*sample 2 has no command.log*}

test report-counts "the summary counts the seed outside the band" -setup {
    set folder [file join $root build tests mismatch_folders]
    file delete -force $folder
    foreach {seed text} [list 1 $cold_first 2 [string map {"gain_3 = 3.09000" "gain_3 = 3.15000"} $cold_first]] {
        file mkdir [file join $folder tt_temp_25.0_vdd_1.8_sample_$seed]
        set file [open [file join $folder tt_temp_25.0_vdd_1.8_sample_$seed command.log] w]
        puts $file $text
        close $file
    }
} -body {
    lindex [split [mismatch::report $folder 2] \n] end
} -result {2 seeds: 1 inside 2.88 to 3.12, 1 outside; widest spread 8.33%}

cleanupTests
