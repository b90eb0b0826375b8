set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

# the production trim once at 1.8 V and 25 C, then the gain with the code it
# stored at every supply and temperature point
if {[catch {wholecircuit::production_trim 1.8 25} result]} {
    puts stderr "gain: $result"
    exit 1
}
lassign $result clocks code
puts "clocks = $clocks"
puts "code = $code"

# make mismatch asks for 1.8 V at its own temperatures
set points {}
if {[info exists env(GAIN_TEMPERATURES)]} {
    foreach temp $env(GAIN_TEMPERATURES) {
        lappend points [list 1.8 [measure::number $temp temperature]]
    }
} else {
    foreach vdd {1.7 1.8 1.9} {
        foreach temp {-20 25 85} {
            lappend points [list $vdd $temp]
        }
    }
}

set index 0
foreach point $points {
    lassign $point vdd temp
    incr index
    set gain [wholecircuit::gain $vdd $temp $code point_$index]
    puts "vdd_$index = $vdd"
    puts "temperature_$index = $temp"
    puts "gain_$index = [format %.5f $gain]"
    puts "gain = [format %.5f $gain]"
}
