set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval trim_seeds {
    # the trim_gain band of the specification
    variable target 3.0
    variable low 2.955
    variable high 3.045
}

# stored code, its gain and the gains one code either side, from one trim run
proc trim_seeds::run_gains {text} {
    set figures [measure::figures $text]
    foreach name {code gain} {
        if {![dict exists $figures $name]} {
            error "the run printed no $name"
        }
    }
    set code [measure::integer [dict get $figures code] code]
    if {$code < 0 || $code > 31} {
        error "code $code is outside 0 to 31"
    }
    set gains [dict create $code [measure::number [dict get $figures gain] gain]]
    foreach {name neighbour} [list below [expr {$code - 1}] above [expr {$code + 1}]] {
        set present [dict exists $figures gain_$name]
        if {$neighbour >= 0 && $neighbour <= 31 && !$present} {
            error "the run printed no gain_$name (was TRIM_NEIGHBOURS set?)"
        }
        if {$present} {
            dict set gains $neighbour [measure::number [dict get $figures gain_$name] gain_$name]
        }
    }
    return [dict create code $code gains $gains]
}

# whether the stored gain lies in the band, and the code of the three whose gain is nearest 3.0
proc trim_seeds::judge {code gains} {
    variable target
    variable low
    variable high
    set gain [dict get $gains $code]
    set nearest $code
    dict for {other value} $gains {
        if {abs($value - $target) < abs([dict get $gains $nearest] - $target)} {
            set nearest $other
        }
    }
    return [dict create gain $gain nearest $nearest \
        inside [expr {$gain >= $low && $gain <= $high}]]
}

# one line a seed, from the command logs of signoff's sample folders
proc trim_seeds::report {folder samples} {
    variable low
    variable high
    set lines {}
    set outside 0
    set off_nearest 0
    set sum 0.0
    dict for {seed text} [measure::sample_logs $folder $samples] {
        if {[catch {run_gains $text} run]} {
            error "sample $seed: $run"
        }
        set code [dict get $run code]
        set gains [dict get $run gains]
        set verdict [judge $code $gains]
        set sum [expr {$sum + [dict get $verdict gain]}]
        if {![dict get $verdict inside]} {
            incr outside
        }
        if {[dict get $verdict nearest] != $code} {
            incr off_nearest
        }
        set row [format "%6d  code %2d" $seed $code]
        foreach neighbour [lsort -integer [dict keys $gains]] {
            append row [format "  %2d %.4f" $neighbour [dict get $gains $neighbour]]
        }
        append row [format "  nearest %2d  %s" [dict get $verdict nearest] \
            [expr {[dict get $verdict inside] ? "inside" : "outside"}]]
        lappend lines $row
    }
    lappend lines [format "%d seeds: %d inside %.3f to %.3f, %d outside; %d stored a code other than the nearest; mean trimmed gain %.4f" \
        $samples [expr {$samples - $outside}] $low $high $outside $off_nearest [expr {$sum / $samples}]]
    return [dict create text [join $lines \n] outside $outside]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/trim_seeds.tcl SAMPLE_FOLDERS SAMPLES"
        exit 2
    }
    if {[catch {trim_seeds::report {*}$argv} result]} {
        puts stderr "trim_seeds: $result"
        exit 1
    }
    puts [dict get $result text]
    if {[dict get $result outside] > 0} {
        exit 1
    }
}
