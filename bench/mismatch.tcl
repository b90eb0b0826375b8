set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval mismatch {
    # the gain_trimmed band of the specification
    variable low 2.88
    variable high 3.12
}

# code and gain at each temperature of one gain run
proc mismatch::run_gains {text} {
    # every point also prints its value as the row's gain
    regsub -all -line {^\s*gain\s*=.*$} $text "" text
    set figures [measure::figures $text]
    if {![dict exists $figures code]} {
        error "the run printed no code"
    }
    set code [measure::integer [dict get $figures code] code]
    set gains [dict create]
    for {set index 1} {[dict exists $figures temperature_$index]} {incr index} {
        set temp [measure::number [dict get $figures temperature_$index] temperature_$index]
        set gain [measure::number [measure::figure $figures gain_$index] gain_$index]
        if {[dict exists $gains $temp]} {
            error "temperature $temp is measured twice"
        }
        dict set gains $temp $gain
    }
    if {[dict exists $figures gain_$index]} {
        error "gain_$index has no temperature_$index"
    }
    if {[dict size $gains] < 2} {
        error "the run has fewer than two temperatures (was GAIN_TEMPERATURES set?)"
    }
    return [dict create code $code gains $gains]
}

# lowest and highest gain, spread in percent of 3.0, and whether both lie in the band
proc mismatch::judge {gains} {
    variable low
    variable high
    set values [dict values $gains]
    set lowest [tcl::mathfunc::min {*}$values]
    set highest [tcl::mathfunc::max {*}$values]
    return [dict create lowest $lowest highest $highest \
        spread_pct [expr {100.0 * ($highest - $lowest) / 3.0}] \
        inside [expr {$lowest >= $low && $highest <= $high}]]
}

# one line a seed, from the command logs of signoff's sample folders
proc mismatch::report {folder samples} {
    set lines {}
    set outside 0
    set widest 0.0
    dict for {seed text} [measure::sample_logs $folder $samples] {
        if {[catch {run_gains $text} run]} {
            error "sample $seed: $run"
        }
        set verdict [judge [dict get $run gains]]
        if {![dict get $verdict inside]} {
            incr outside
        }
        set widest [expr {max($widest, [dict get $verdict spread_pct])}]
        set row [format "%4d %5d" $seed [dict get $run code]]
        foreach temp [lsort -real [dict keys [dict get $run gains]]] {
            append row [format "  %g C %.4f" $temp [dict get $run gains $temp]]
        }
        append row [format "  spread %.2f%%  %s" [dict get $verdict spread_pct] \
            [expr {[dict get $verdict inside] ? "inside" : "outside"}]]
        lappend lines $row
    }
    lappend lines [format "%d seeds: %d inside 2.88 to 3.12, %d outside; widest spread %.2f%%" \
        $samples [expr {$samples - $outside}] $outside $widest]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/mismatch.tcl SAMPLE_FOLDERS SAMPLES"
        exit 2
    }
    if {[catch {mismatch::report {*}$argv} text]} {
        puts stderr "mismatch: $text"
        exit 1
    }
    puts $text
}
