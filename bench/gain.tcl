set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

# one trim at 1.8 V and 25 C, then the gain at every supply and temperature point
set code [wholecircuit::trimmed_code]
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
