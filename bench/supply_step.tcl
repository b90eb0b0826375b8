set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set period 50e-9
set code 16
set parameters "code=$code half=0 calen=0 calneg=0 vcal=60m"

# The step goes toward the middle of the supply range and back, so the supply
# never leaves it: up from 1.7 V and down from 1.9 V.
set step [expr {[measure::number $vdd vdd] <= 1.8 ? 50e-3 : -50e-3}]
set levels [dict create corner 0 middle $step]

# Every case is a run of its own from the operating point, with one cycle of
# warm-up and the edge in the second cycle, so that its steady copy shares its
# whole history up to the edge. A supply move can still show cycles later
# through the bias levels, so cases run one after another would carry it.
proc simulate {name supply input cycles} {
    global vdd temp parameters
    set body "vres res 0 $input\n.control\nset num_threads=1\n"
    append body "save v(out_p) v(out_n) v(in_p) v(in_n) v(vdd) v(xdut.amp)\n"
    append body "alter @vripple\[pwl\] = \[ [join $supply] \]\n"
    append body "tran 0.1n [expr {$cycles * 50 + 1}]n 0 0.5n\n"
    append body "let od = v(out_p) - v(out_n)\nlet id = v(in_p) - v(in_n)\nlet ampn = v(xdut.amp)/v(vdd)\n"
    for {set cycle 1} {$cycle < $cycles} {incr cycle} {
        append body "meas tran out$cycle find od at=[expr {($cycle + 1) * 50 + 0.9}]n\n"
        append body "meas tran in$cycle find id at=[expr {$cycle * 50 + 25}]n\n"
    }
    append body "meas tran start when ampn=0.5 rise=2\nmeas tran stop when ampn=0.5 fall=2\n.endc\n"
    return [wholecircuit::run $name $vdd $temp $parameters $body 600]
}

proc cycle_time {figures name} {
    global period
    return [measure::delay_after $period [measure::figure $figures $name] $period]
}

# Steady copies. The one at the corner's supply takes -70 mV in a third cycle
# for the gain, after the second cycle's sample has been read.
set steady [dict create \
    corner [simulate steady_corner {0 0} "pwl(0 70m 101n 70m 101.2n -70m)" 3] \
    middle [simulate steady_middle [list 0 $step] 70m 2]]
set corner [dict get $steady corner]
set gain [measure::held_gain \
    [measure::figure $corner in1] [measure::figure $corner out1] \
    [measure::figure $corner in2] [measure::figure $corner out2]]

# An edge starts 0.5 ns after start, is centred on the window, or ends 0.5 ns
# before stop, by the steady copy at the level it starts from.
set outputs {}
set stops {}
foreach position {start middle stop} {
    foreach {from to} {corner middle middle corner} {
        set reference [dict get $steady $from]
        set start [cycle_time $reference start]
        set stop [cycle_time $reference stop]
        if {$stop - $start < 4e-9} {
            error "amplify window at the $from supply is [format %.2f [expr {1e9 * ($stop - $start)}]] ns, too short for the edges"
        }
        switch $position {
            start {set begin [expr {$start + 0.5e-9}]}
            middle {set begin [expr {($start + $stop) / 2 - 0.5e-9}]}
            stop {set begin [expr {$stop - 1.5e-9}]}
        }
        set begin [expr {$period + $begin}]
        set supply [list 0 [dict get $levels $from] \
            [format %.5e $begin] [dict get $levels $from] \
            [format %.5e [expr {$begin + 1e-9}]] [dict get $levels $to]]
        set figures [simulate ${position}_edge_from_$from $supply 70m 2]

        lappend outputs [list [measure::figure $figures out1] [measure::figure $reference out1]]
        lappend stops [list [cycle_time $figures stop] [cycle_time $reference stop]]
        lassign [lindex $outputs end] output steady_output
        lassign [lindex $stops end] shifted steady_stop
        puts stderr [format "edge near %s, %s to %s supply: error %.4f mV, stop shift %.1f ps" $position $from $to \
            [expr {1e3 * [measure::input_referred [expr {$output - $steady_output}] $gain]}] \
            [expr {1e12 * ($shifted - $steady_stop)}]]
    }
}

set error [dict get [measure::worst_difference $outputs] difference]
set shift [dict get [measure::worst_difference $stops] difference]

puts "code = $code"
puts "gain = [format %.4f $gain]"
puts "error_mv = [format %.4f [expr {1e3 * [measure::input_referred [expr {abs($error)}] $gain]}]]"
puts "stop_shift_ps = [format %.1f [expr {1e12 * abs($shift)}]]"
