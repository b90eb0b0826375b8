package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench trim_seeds.tcl]

proc log {lines} {
    return [join $lines \n]
}

set high_stored [log {
    "clocks = 37"
    "code = 17"
    "gain = 3.04700"
    "gain_below = 3.00200"
    "gain_above = 3.09100"
}]

test run-known "the stored code and its neighbours keep their own gains" -body {
    set run [trim_seeds::run_gains $high_stored]
    list [dict get $run code] [lsort -stride 2 -integer [dict get $run gains]]
} -result {17 {16 3.002 17 3.047 18 3.091}}

test judge-high "3.047 is outside and the code below is nearer 3.0" -body {
    set verdict [trim_seeds::judge 17 {16 3.002 17 3.047 18 3.091}]
    list [dict get $verdict inside] [dict get $verdict nearest]
} -result {0 16}

test judge-low "2.954 is outside and the code above is nearer 3.0" -body {
    set verdict [trim_seeds::judge 12 {11 2.911 12 2.954 13 2.998}]
    list [dict get $verdict inside] [dict get $verdict nearest]
} -result {0 13}

test judge-order "the nearest code is found whichever neighbour is listed first" -body {
    set forward [trim_seeds::judge 9 {8 2.960 9 3.030 10 3.010}]
    set reverse [trim_seeds::judge 9 {10 3.010 9 3.030 8 2.960}]
    list [dict get $forward nearest] [dict get $reverse nearest] [dict get $forward inside]
} -result {10 10 1}

test judge-stored "a stored code nearest 3.0 stays the nearest" -body {
    dict get [trim_seeds::judge 16 {15 2.957 16 3.001 17 3.044}] nearest
} -result 16

test run-end-code "code 31 has no code above, and needs none" -body {
    set run [trim_seeds::run_gains [log {"code = 31" "gain = 3.1" "gain_below = 3.05"}]]
    lsort -stride 2 -integer [dict get $run gains]
} -result {30 3.05 31 3.1}

test run-missing-neighbour "a run without the neighbours fails" -body {
    trim_seeds::run_gains [log {"code = 16" "gain = 3.0"}]
} -returnCodes error -match glob -result {*no gain_below*}

test run-garbled "a garbled gain fails" -body {
    trim_seeds::run_gains [log {"code = 16" "gain = 3.0" "gain_below = 2.9x" "gain_above = 3.1"}]
} -returnCodes error -match glob -result {*gain_below is not a number*}

test run-no-code "a run that printed no code fails" -body {
    trim_seeds::run_gains [log {"gain = 3.0"}]
} -returnCodes error -match glob -result {*no code*}

test report-missing-sample "a sample folder with no log fails" -setup {
    set folder [file join $root build tests trim_seeds_folders]
    file delete -force $folder
    file mkdir [file join $folder tt_sample_1] [file join $folder tt_sample_2]
    set file [open [file join $folder tt_sample_1 command.log] w]
    puts $file $high_stored
    close $file
} -body {
    trim_seeds::report $folder 2
} -returnCodes error -match glob -result {*sample 2 has no command.log*}

test report-folder-count "fewer sample folders than asked for fails" -setup {
    set folder [file join $root build tests trim_seeds_folders]
    file delete -force $folder
    file mkdir [file join $folder tt_sample_1]
    set file [open [file join $folder tt_sample_1 command.log] w]
    puts $file $high_stored
    close $file
} -body {
    trim_seeds::report $folder 2
} -returnCodes error -match glob -result {*expected 2 sample folders*found 1*}

test report-counts "the summary counts the seed outside the band and off the nearest code" -setup {
    set folder [file join $root build tests trim_seeds_folders]
    file delete -force $folder
    set nearest [log {"code = 16" "gain = 3.00100" "gain_below = 2.95700" "gain_above = 3.04400"}]
    foreach {seed text} [list 1 $nearest 2 $high_stored] {
        file mkdir [file join $folder tt_sample_$seed]
        set file [open [file join $folder tt_sample_$seed command.log] w]
        puts $file $text
        close $file
    }
} -body {
    set result [trim_seeds::report $folder 2]
    list [dict get $result outside] [lindex [split [dict get $result text] \n] end]
} -result {1 {2 seeds: 1 inside 2.955 to 3.045, 1 outside; 1 stored a code other than the nearest; mean trimmed gain 3.0240}}

cleanupTests
