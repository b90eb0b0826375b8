set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval extract {
    # Magic's linear capacitance of n-well and deep n-well to the substrate
    variable well_f_um2 120e-18
    variable junction_model {sky130_fd_pr__model__parasitic__diode_\S+}
}

# the schematic without the kit's junction models, and the models taken out
proc extract::split_junctions {text} {
    variable junction_model
    set kept {}
    set junctions {}
    set previous ""
    foreach line [split $text \n] {
        if {[regexp {^\s*\+} $line] && $previous eq "junction"} {
            error "a junction model continues on a second line: $line"
        }
        if {[regexp -nocase "^\\s*(x\\S+)\\s+(\\S+)\\s+(\\S+)\\s+($junction_model)\\s+(.*)\$" $line -> name anode cathode model parameters]} {
            set values [dict create]
            foreach key {area perim} {
                if {![regexp -nocase "\\m$key\\s*=\\s*(\\S+)" $parameters -> value]} {
                    error "junction $name has no $key"
                }
                dict set values $key [measure::number $value "$key of $name"]
            }
            lappend junctions [dict create name $name anode $anode cathode $cathode \
                area [dict get $values area] line [string trim $line]]
            set previous junction
            continue
        }
        lappend kept $line
        set previous ""
    }
    return [dict create lvs [join $kept \n] junctions $junctions]
}

# the extraction with the junction models back in and Magic's linear well
# capacitance under each of them taken off, so that nothing is counted twice
proc extract::merge {extracted junctions} {
    variable well_f_um2
    set lines [split $extracted \n]
    set ends [lsearch -regexp $lines {^\s*\.ends}]
    if {$ends < 0} {
        error "the extracted netlist has no .ends"
    }
    foreach junction $junctions {
        set pair [list [dict get $junction cathode] [dict get $junction anode]]
        set found -1
        for {set index 0} {$index < $ends} {incr index} {
            if {[regexp {^\s*(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} [lindex $lines $index] -> name first second value]
                && ([list $first $second] eq $pair || [list $second $first] eq $pair)} {
                set found $index
                break
            }
        }
        if {$found < 0} {
            error "no capacitor from [lindex $pair 0] to [lindex $pair 1] for [dict get $junction name]"
        }
        set value [measure::number $value "capacitor $name"]
        set left [expr {$value - $well_f_um2 * [dict get $junction area]}]
        if {$left < 0} {
            error "capacitor $name from [lindex $pair 0] to [lindex $pair 1] holds less than the well under [dict get $junction name]"
        }
        lset lines $found [format "%s %s %s %.6g" $name $first $second $left]
    }
    set added {}
    foreach junction $junctions {
        lappend added [dict get $junction line]
    }
    return [join [concat [lrange $lines 0 [expr {$ends - 1}]] $added [lrange $lines $ends end]] \n]
}

proc extract::read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc extract::write_file {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Signoff's own match refuses the kit's junction models, which Magic extracts only as
# linear well capacitance. The match here is against the schematic without them, and
# the netlist that is simulated carries them back at their drawn sizes.
proc extract::cell {cell} {
    global root
    set parts [split_junctions [read_file [file join $root spice $cell.spice]]]
    write_file [file join $root build lvs $cell.spice] [dict get $parts lvs]
    set extracted [file join $root build extracted $cell.spice]
    file delete $extracted
    cd $root
    if {[catch {exec signoff extract layout/lvs.toml $cell 2>@1} output]} {
        error "the layout of $cell does not match its schematic without the junction models:\n$output"
    }
    if {![file exists $extracted]} {
        error "signoff extract wrote no $extracted:\n$output"
    }
    set merged [merge [read_file $extracted] [dict get $parts junctions]]
    write_file [file join $root build layout $cell.spice] "$merged"
    return "[llength [dict get $parts junctions]] junction models put back into build/layout/$cell.spice"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/extract.tcl CELL"
        exit 2
    }
    if {[catch {extract::cell [lindex $argv 0]} message]} {
        puts stderr "extract: $message"
        exit 1
    }
    puts $message
}
