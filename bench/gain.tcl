set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

# trim at 1.8 V and 25 C, gain at the run's supply and temperature
set code [wholecircuit::trimmed_code]
set gain [wholecircuit::gain $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) $code final]

puts "code = $code"
puts "gain = [format %.5f $gain]"

# make mismatch asks for the same code at more temperatures in one run; the run's own
# temperature reuses the gain above
if {[info exists env(GAIN_TEMPERATURES)]} {
    set index 0
    foreach temp $env(GAIN_TEMPERATURES) {
        incr index
        set temp [measure::number $temp temperature]
        if {$temp == [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]} {
            set value $gain
        } else {
            set value [wholecircuit::gain $env(SIGNOFF_VDD) $temp $code temperature_$index]
        }
        puts "temperature_$index = $temp"
        puts "gain_$index = [format %.5f $value]"
    }
}
