namespace eval wholecircuit {
    variable root [pwd]
    variable runs 0
}

proc wholecircuit::header {vdd temp} {
    global env
    set file [open $env(SIGNOFF_HEADER)]
    set text [read $file]
    close $file
    return [measure::retarget_header $text $vdd $temp]
}

# one deck in its own folder; body holds the stimulus and the control block, and
# controls 0 leaves the trim code and calibration lines to the body
proc wholecircuit::run {name vdd temp parameters body seconds {controls 1}} {
    global env
    variable root
    variable runs
    set folder [file join $env(SIGNOFF_DIR) [format %02d_%s [incr runs] $name]]
    file mkdir $folder
    set deck [file join $folder run.sp]
    set file [open $deck w]
    puts $file "nastrel $name"
    puts $file [header $vdd $temp]
    puts $file ".option rshunt=1e12"
    puts $file ".include $env(SIGNOFF_NETLIST)"
    puts $file ".include [file join $root spice nastrel.spice]"
    puts $file ".param $parameters"
    if {$controls} {
        puts $file ".include [file join $root bench controls.spice]"
    }
    puts $file ".include [file join $root bench harness.spice]"
    puts $file $body
    puts $file ".end"
    close $file
    return [measure::figures [measure::run_ngspice $folder run.sp $seconds]]
}

# held outputs for +35 mV and -35 mV after one cycle of warm-up, with the
# second cycle's stop and reset release
proc wholecircuit::held {vdd temp code name} {
    set body {
vres res 0 pwl(0 35m 100n 35m 100.2n -35m)
.control
set num_threads=1
save v(out_p) v(out_n) v(in_p) v(in_n) v(xdut.amp) v(xdut.rst)
tran 0.1n 151n
let od = v(out_p) - v(out_n)
let id = v(in_p) - v(in_n)
meas tran out_pos find od at=100.9n
meas tran out_neg find od at=150.9n
meas tran in_pos find id at=75n
meas tran in_neg find id at=125n
meas tran stop when v(xdut.amp)=0.9 fall=2
meas tran release when v(xdut.rst)=0.9 fall=2
print out_pos out_neg in_pos in_neg stop release
.endc
}
    return [run $name $vdd $temp "code=$code half=0 calen=0 calneg=0 vcal=60m" $body 600]
}

proc wholecircuit::held_gain {figures} {
    return [measure::held_gain \
        [measure::figure $figures in_pos] [measure::figure $figures out_pos] \
        [measure::figure $figures in_neg] [measure::figure $figures out_neg]]
}

proc wholecircuit::gain {vdd temp code name} {
    return [held_gain [held $vdd $temp $code $name]]
}

# binary search at 1.8 V and 25 C of the run's process corner, ending on the nearer code
proc wholecircuit::trimmed_code {} {
    set result [measure::search_code {wholecircuit::search_gain} 3.0 0 31]
    foreach pair [dict get $result trials] {
        puts stderr "search: code [lindex $pair 0] gain [lindex $pair 1]"
    }
    return [dict get $result code]
}

proc wholecircuit::search_gain {code} {
    return [gain 1.8 25 $code search_$code]
}
