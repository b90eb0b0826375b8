set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# listed misses
set misses [dict create]
set broken 0
set channel [open [file join $here misses.txt]]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s*(.*)$} $line -> file name reason] || $reason eq ""} {
        puts "misses.txt line $number needs a file, a test name and a reason: $line"
        set broken 1
        continue
    }
    dict set misses [list [file tail $file] $name] $reason
}
close $channel

# each file in its own process
set passed 0
set failed 0
set total 0
set report {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set tail [file tail $file]
    # A hung file is stopped so that it counts as an error instead of holding up the run.
    set status [catch {exec timeout 1200 [info nameofexecutable] $file 2>@1} output options]
    puts $output

    if {$status != 0} {
        lappend report "file error: $tail ([lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] end])"
        set broken 1
        incr failed
        continue
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count ok skipped bad]} {
        lappend report "file error: $tail printed no tcltest summary"
        set broken 1
        incr failed
        continue
    }
    if {$count == 0} {
        lappend report "file error: $tail ran no tests"
        set broken 1
    }
    incr total $count
    incr passed $ok
    incr failed [expr {$bad + $skipped}]
    if {$skipped > 0} {
        lappend report "skipped: $tail $skipped tests"
        set broken 1
    }

    # sort failures
    set names [lsort -unique [lmap {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {set name}]]
    set named [llength $names]
    foreach name $names {
        set key [list $tail $name]
        if {[dict exists $misses $key]} {
            lappend report "listed miss: $tail $name ([dict get $misses $key])"
        } else {
            lappend report "failed: $tail $name"
            set broken 1
        }
    }
    if {$named != $bad} {
        lappend report "file error: $tail counted $bad failures but named $named"
        set broken 1
    }
}

if {$total == 0} {
    lappend report "no tests ran"
    set broken 1
}
foreach line $report {
    puts $line
}
puts "$passed passed, $failed failed"
exit $broken
