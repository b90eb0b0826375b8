set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

set vdd [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
set temp [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]

# production trim at the run's supply and temperature, then the gain with the stored code
if {[catch {
    lassign [wholecircuit::production_trim $vdd $temp] clocks code
    set gain [wholecircuit::gain $vdd $temp $code final]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts "clocks = $clocks"
puts "code = $code"
puts "gain = [format %.5f $gain]"

# make trim_seeds also asks for the codes either side of the stored one
if {[info exists env(TRIM_NEIGHBOURS)] && $env(TRIM_NEIGHBOURS)} {
    foreach {name neighbour} [list below [expr {$code - 1}] above [expr {$code + 1}]] {
        if {$neighbour < 0 || $neighbour > 31} {
            continue
        }
        if {[catch {wholecircuit::gain $vdd $temp $neighbour $name} value]} {
            puts stderr "trim: $value"
            exit 1
        }
        puts "gain_$name = [format %.5f $value]"
    }
}
