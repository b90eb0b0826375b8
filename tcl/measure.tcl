package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    variable runs 0
    variable streams
}

# number checks

proc measure::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is not a number: \"$value\""
    }
    # scan rather than expr, which reads a leading zero as octal
    set number [scan $value %g]
    if {!(abs($number) < Inf)} {
        error "$what is not a finite number: \"$value\""
    }
    return $number
}

proc measure::numbers {values what} {
    if {[catch {llength $values} count]} {
        error "$what is not a list: $count"
    }
    if {$count == 0} {
        error "$what is empty"
    }
    set result {}
    set index 0
    foreach value $values {
        lappend result [number $value "$what item $index"]
        incr index
    }
    return $result
}

proc measure::integer {value what} {
    if {![regexp {^[-+]?[0-9]+$} $value]} {
        error "$what is not an integer: \"$value\""
    }
    return [scan $value %d]
}

# statistics

proc measure::mean {values} {
    set values [numbers $values values]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::stdev {values} {
    set values [numbers $values values]
    set count [llength $values]
    if {$count < 2} {
        error "standard deviation needs at least 2 values, got $count"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# simulator output

proc measure::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $result $name]} {
            set earlier [dict get $result $name]
            if {$earlier ne $value && !([string is double -strict $earlier] && [string is double -strict $value] && $earlier == $value)} {
                error "figure $name is printed twice with different values: $earlier and $value"
            }
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "no figures of the form \"name = value\" in the simulator output"
    }
    return $result
}

# each sample's command log in a folder of signoff's sample runs, keyed by sample number
proc measure::sample_logs {folder samples} {
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder -type d *_sample_*] {
        if {[regexp {_sample_(\d+)$} $path -> number]} {
            dict set found [scan $number %d] $path
        }
    }
    if {[dict size $found] != $samples} {
        error "expected $samples sample folders in $folder, found [dict size $found]"
    }
    set logs [dict create]
    foreach seed [lsort -integer [dict keys $found]] {
        set log [file join [dict get $found $seed] command.log]
        if {![file exists $log]} {
            error "sample $seed has no command.log"
        }
        set file [open $log]
        dict set logs $seed [read $file]
        close $file
    }
    return $logs
}

proc measure::figure {figures name} {
    set key [string tolower $name]
    if {![dict exists $figures $key]} {
        error "figure $name is missing from the simulator output"
    }
    return [number [dict get $figures $key] "figure $name"]
}

proc measure::failures {text} {
    set patterns {
        {^\s*(Error|ERROR|error:)}
        {(?i)\mmeas(ure)?\M.*\mfailed}
        {(?i)simulation(\(s\)|s)? aborted}
        {(?i)timestep too small}
        {(?i)no such command}
        {(?i)^\s*undefined parameter}
    }
    set result {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                lappend result [string trim $line]
                break
            }
        }
    }
    return $result
}

# running ngspice

proc measure::drain {channel key name} {
    variable streams
    append streams($key,$name) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        incr streams($key,open) -1
    }
}

proc measure::check_run {folder deck seconds} {
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    if {![file isfile [file join $folder $deck]]} {
        error "deck $deck does not exist in $folder"
    }
    set seconds [number $seconds "time bound"]
    if {$seconds <= 0} {
        error "time bound must be positive, got $seconds"
    }
    foreach tool {timeout ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    return $seconds
}

proc measure::child_status {pipe deck} {
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {return [lindex $code 2]}
            CHILDKILLED {error "ngspice on $deck was killed by [lindex $code 2]"}
            default {error "ngspice on $deck failed: $message"}
        }
    }
    return 0
}

proc measure::run_ngspice {folder deck seconds} {
    variable runs
    variable streams
    set seconds [check_run $folder $deck $seconds]

    # start in the run folder
    lassign [chan pipe] error_read error_write
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list timeout --kill-after=5 $seconds ngspice -b $deck 2>@ $error_write] r]
    } finally {
        cd $here
        close $error_write
    }

    # Both streams are read through the event loop, because a blocking read
    # of one can stall ngspice once the other pipe fills.
    set key [incr runs]
    set streams($key,output) ""
    set streams($key,errors) ""
    set streams($key,open) 2
    foreach channel [list $pipe $error_read] name {output errors} {
        fconfigure $channel -blocking 0 -translation auto
        fileevent $channel readable [list ::measure::drain $channel $key $name]
    }
    while {$streams($key,open) > 0} {
        vwait ::measure::streams($key,open)
    }
    set output $streams($key,output)
    set errors $streams($key,errors)
    array unset streams $key,*
    close $error_read
    set status [child_status $pipe $deck]

    # judge the run
    if {$status == 124 || $status == 137} {
        error "ngspice on $deck timed out after $seconds s"
    }
    set found [failures $output\n$errors]
    if {[llength $found] > 0} {
        error "ngspice on $deck reported errors:\n[join [lrange $found 0 9] \n]"
    }
    if {$status != 0} {
        error "ngspice on $deck exited with status $status:\n[string trim $errors]"
    }
    return $output
}

# interactive ngspice
# One ngspice in pipe mode keeps its circuit and its transient between calls, so a
# search can stop, change a source and resume without loading the models again.

proc measure::session_open {folder deck seconds} {
    variable runs
    variable sessions
    set seconds [check_run $folder $deck $seconds]

    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list timeout --kill-after=5 $seconds ngspice -p $deck 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $pipe -buffering line -blocking 1 -translation auto
    set key [incr runs]
    set sessions($key) [dict create pipe $pipe deck $deck calls 0 log ""]
    return $key
}

# Commands go in with an echo of a marker behind them, and the reply ends at the
# line that is exactly that marker; the echo of the command line itself is longer.
proc measure::session_send {session commands} {
    variable sessions
    if {![info exists sessions($session)]} {
        error "no open ngspice session $session"
    }
    set pipe [dict get $sessions($session) pipe]
    set deck [dict get $sessions($session) deck]
    dict incr sessions($session) calls
    set marker "@@ end of call [dict get $sessions($session) calls]"

    if {[catch {
        puts $pipe $commands
        puts $pipe "echo $marker"
        flush $pipe
    } message]} {
        session_abort $session "ngspice on $deck stopped taking commands: $message"
    }
    set output ""
    while {1} {
        if {[gets $pipe line] < 0} {
            session_abort $session "ngspice on $deck ended in the middle of a call" $output
        }
        if {[string trim $line] eq $marker} {
            break
        }
        append output $line\n
    }
    dict append sessions($session) log $output
    set found [failures $output]
    if {[llength $found] > 0} {
        session_abort $session "ngspice on $deck reported errors:\n[join [lrange $found 0 9] \n]"
    }
    return $output
}

proc measure::session_close {session} {
    variable sessions
    if {![info exists sessions($session)]} {
        error "no open ngspice session $session"
    }
    set pipe [dict get $sessions($session) pipe]
    set deck [dict get $sessions($session) deck]
    catch {
        puts $pipe quit
        flush $pipe
    }
    catch {close $pipe write}
    set rest [read $pipe]
    set log [dict get $sessions($session) log]$rest
    unset sessions($session)
    set status [child_status $pipe $deck]
    if {$status == 124 || $status == 137} {
        error "ngspice on $deck timed out"
    }
    set found [failures $rest]
    if {[llength $found] > 0} {
        error "ngspice on $deck reported errors:\n[join [lrange $found 0 9] \n]"
    }
    if {$status != 0} {
        error "ngspice on $deck exited with status $status"
    }
    return $log
}

# Ends a session that went wrong; the exit status says whether it timed out.
proc measure::session_abort {session message {output ""}} {
    variable sessions
    set pipe [dict get $sessions($session) pipe]
    set deck [dict get $sessions($session) deck]
    unset sessions($session)
    catch {close $pipe write}
    catch {append output [read $pipe]}
    if {[catch {child_status $pipe $deck} status]} {
        set status -1
    }
    if {$status == 124 || $status == 137} {
        error "ngspice on $deck timed out"
    }
    set found [failures $output]
    if {[llength $found] > 0} {
        append message ":\n[join [lrange $found 0 9] \n]"
    }
    error $message
}

# signoff header

proc measure::retarget_header {header vdd temperature} {
    set vdd [number $vdd vdd]
    set temperature [number $temperature temperature]
    set counts {temp 0 vdd 0}
    set lines {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.temp\s+\S+\s*$} $line]} {
            dict incr counts temp
            set line ".temp $temperature"
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            dict incr counts vdd
            set line ".param vdd=$vdd"
        }
        lappend lines $line
    }
    foreach {name card} {temp ".temp T" vdd ".param vdd=V"} {
        set count [dict get $counts $name]
        if {$count == 0} {
            error "header has no \"$card\" line"
        }
        if {$count > 1} {
            error "header has $count \"$card\" lines, expected exactly one"
        }
    }
    return [join $lines \n]
}

# trim search

proc measure::search_code {gaincmd target lo hi} {
    set target [number $target target]
    set lo [integer $lo "lowest code"]
    set hi [integer $hi "highest code"]
    if {$lo > $hi} {
        error "code range $lo..$hi is empty"
    }
    set gains [dict create]
    set trials {}

    # bisect for the floor
    # below and above stand one code outside the range until a measured
    # code replaces them, so a target outside the range ends on lo or hi.
    set below [expr {$lo - 1}]
    set above [expr {$hi + 1}]
    while {$above - $below > 1} {
        set code [expr {($below + $above) / 2}]
        set gain [number [{*}$gaincmd $code] "gain at code $code"]
        dict set gains $code $gain
        lappend trials [list $code $gain]
        set previous ""
        foreach pair [lsort -integer -index 0 $trials] {
            lassign $pair seen value
            if {$previous ne "" && $value <= [lindex $previous 1]} {
                error "gain does not rise with the code: [lindex $previous 1] at code [lindex $previous 0], $value at code $seen"
            }
            set previous $pair
        }
        if {$gain <= $target} {
            set below $code
        } else {
            set above $code
        }
    }

    # pick the nearer neighbour
    if {$below < $lo} {
        set code $lo
    } elseif {$above > $hi} {
        set code $hi
    } elseif {abs([dict get $gains $below] - $target) <= abs([dict get $gains $above] - $target)} {
        set code $below
    } else {
        set code $above
    }
    return [dict create code $code gain [dict get $gains $code] trials $trials]
}

# held output gain

proc measure::held_gain {input1 output1 input2 output2} {
    set input1 [number $input1 "first input"]
    set input2 [number $input2 "second input"]
    set output1 [number $output1 "first output"]
    set output2 [number $output2 "second output"]
    if {$input1 == $input2} {
        error "inputs are equal ($input1), so no gain can be taken"
    }
    return [expr {($output1 - $output2) / ($input1 - $input2)}]
}

# least-squares slope of outputs against inputs
proc measure::slope {inputs outputs} {
    set inputs [numbers $inputs inputs]
    set outputs [numbers $outputs outputs]
    set count [llength $inputs]
    if {[llength $outputs] != $count} {
        error "$count inputs against [llength $outputs] outputs"
    }
    if {$count < 2} {
        error "slope needs at least 2 points, got $count"
    }
    set x [mean $inputs]
    set y [mean $outputs]
    set sxx 0.0
    set sxy 0.0
    foreach input $inputs output $outputs {
        set sxx [expr {$sxx + ($input - $x) ** 2}]
        set sxy [expr {$sxy + ($input - $x) * ($output - $y)}]
    }
    if {$sxx == 0} {
        error "inputs are all equal ($x), so no slope can be taken"
    }
    return [expr {$sxy / $sxx}]
}

# gain at one trim code against the gain at the reference code, in percent
proc measure::span_pct {gain reference} {
    set gain [number $gain gain]
    set reference [number $reference "reference gain"]
    if {$gain <= 0 || $reference <= 0} {
        error "gains must be positive, got $gain and $reference"
    }
    return [expr {100.0 * ($gain / $reference - 1.0)}]
}

# harmonic distortion

proc measure::thd_dbc {samples cycles {harmonics {2 3 4 5 6 7}}} {
    set values [numbers $samples samples]
    set count [llength $values]
    if {$count < 8} {
        error "record has $count samples, needs at least 8"
    }
    set cycles [integer $cycles cycles]
    if {$cycles < 1 || 2 * $cycles >= $count} {
        error "cycles must lie in 1..[expr {($count - 1) / 2}] for $count samples, got $cycles"
    }
    set a $count
    set b $cycles
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    if {$a != 1} {
        error "record of $count samples and $cycles cycles is not coprime"
    }
    if {[catch {llength $harmonics}] || [llength $harmonics] == 0} {
        error "harmonics must be a non-empty list"
    }

    # bins of the harmonics
    set bins {}
    foreach harmonic $harmonics {
        set harmonic [integer $harmonic harmonic]
        if {$harmonic < 2} {
            error "harmonic $harmonic is below 2"
        }
        set bin [expr {$harmonic * $cycles % $count}]
        if {2 * $bin > $count} {
            set bin [expr {$count - $bin}]
        }
        if {$bin == 0} {
            error "harmonic $harmonic folds onto DC"
        }
        if {$bin == $cycles} {
            error "harmonic $harmonic folds onto the fundamental"
        }
        if {[dict exists $bins $bin]} {
            error "harmonics [dict get $bins $bin] and $harmonic fold onto the same bin $bin"
        }
        dict set bins $bin $harmonic
    }

    # remove the mean
    set average [mean $values]
    set centred {}
    foreach value $values {
        lappend centred [expr {$value - $average}]
    }

    # powers by direct sums
    set step [expr {2.0 * acos(-1) / $count}]
    for {set index 0} {$index < $count} {incr index} {
        lappend cosines [expr {cos($step * $index)}]
        lappend sines [expr {sin($step * $index)}]
    }
    set powers {}
    foreach bin [list $cycles {*}[dict keys $bins]] {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $centred {
            set phase [expr {$bin * $index % $count}]
            set real [expr {$real + $value * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $phase]}]
            incr index
        }
        lappend powers [expr {$real ** 2 + $imaginary ** 2}]
    }
    set fundamental [lindex $powers 0]
    set distortion [tcl::mathop::+ {*}[lrange $powers 1 end]]
    if {$fundamental == 0} {
        error "record has no power at the fundamental bin $cycles"
    }
    if {$distortion == 0} {
        error "record has no power at the harmonic bins, so THD is not finite"
    }
    return [expr {10.0 * log10($distortion / $fundamental)}]
}

# ripple error

proc measure::peak_error {rippled quiet gain} {
    set rippled [numbers $rippled "rippled samples"]
    set reference [mean [numbers $quiet "quiet samples"]]
    set gain [number $gain gain]
    if {$gain <= 0} {
        error "gain must be positive, got $gain"
    }
    set peak 0.0
    foreach value $rippled {
        set peak [expr {max($peak, abs($value - $reference))}]
    }
    return [expr {$peak / $gain}]
}

# held output linearity and memory

proc measure::input_referred {output gain} {
    set output [number $output output]
    set gain [number $gain gain]
    if {$gain <= 0} {
        error "gain must be positive, got $gain"
    }
    return [expr {$output / $gain}]
}

proc measure::linearity {large small} {
    set large [number $large "gain at the larger input"]
    set small [number $small "gain at the smaller input"]
    if {$large <= 0 || $small <= 0} {
        error "gains must be positive, got $large and $small"
    }
    return [expr {$large / $small - 1.0}]
}

# output for one input after a positive sample less the output after a negative one
proc measure::memory {after_positive after_negative gain} {
    set after_positive [number $after_positive "output after the positive sample"]
    set after_negative [number $after_negative "output after the negative sample"]
    return [input_referred [expr {$after_positive - $after_negative}] $gain]
}

# supply step against a steady copy

proc measure::worst_difference {pairs} {
    if {[catch {llength $pairs} count]} {
        error "pairs is not a list: $count"
    }
    if {$count == 0} {
        error "pairs is empty"
    }
    set worst ""
    set index 0
    foreach pair $pairs {
        if {[catch {llength $pair} length] || $length != 2} {
            error "pair $index is not a value and its reference: \"$pair\""
        }
        set value [number [lindex $pair 0] "pair $index value"]
        set reference [number [lindex $pair 1] "pair $index reference"]
        set difference [expr {$value - $reference}]
        if {$worst eq "" || abs($difference) > abs([dict get $worst difference])} {
            set worst [dict create index $index difference $difference]
        }
        incr index
    }
    return $worst
}

# time of an event after the clock edge of its own cycle
proc measure::delay_after {edge time period} {
    set edge [number $edge "edge time"]
    set time [number $time "event time"]
    set period [number $period period]
    if {$period <= 0} {
        error "period must be positive, got $period"
    }
    set delay [expr {$time - $edge}]
    if {$delay <= 0 || $delay >= $period} {
        error "event at $time does not fall within the period of $period after the edge at $edge"
    }
    return $delay
}
