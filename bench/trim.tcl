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
