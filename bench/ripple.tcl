set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set period 50.0
set ripple 25e-3
set ripple_period [expr {1e3 / 7.3}]

set code [wholecircuit::trimmed_code]
set parameters "code=$code half=0 calen=0 calneg=0 vcal=60m"

# quiet gain, stop and reset release at the run's conditions
set quiet [wholecircuit::held $vdd $temp $code quiet]
set gain [wholecircuit::held_gain $quiet]
set stop [expr {[measure::figure $quiet stop] * 1e9 - $period}]
set release [expr {[measure::figure $quiet release] * 1e9 - $period}]

# supply waveform
proc level {sign} {
    global ripple
    return [expr {$sign * $ripple}]
}
proc at {time value} {
    global points
    lappend points [format %.5e [expr {$time * 1e-9}]] $value
}

# flat through the quiet samples, then a half step to the first level, 5 ns after
# the fifth rising edge so that the fourth quiet sample is taken on a flat supply
set start [expr {5 * $period + 5}]
set end [expr {69 * $period}]
set points {}
at 0 0
at $start 0
at [expr {$start + 1}] [level -1]
set sign 1
for {set edge [expr {$start + $ripple_period / 2}]} {$edge < $end} {set edge [expr {$edge + $ripple_period / 2}]} {
    at $edge [level [expr {-$sign}]]
    at [expr {$edge + 1}] [level $sign]
    set sign [expr {-$sign}]
}
set current [level [expr {-$sign}]]

# single edges on the reset release and just before stop, each in its own cycle
set cases {}
foreach sign {1 -1} {
    lappend cases [list [expr {$release + 0.5}] $sign]
}
foreach before {0 0.5 1} {
    foreach sign {1 -1} {
        lappend cases [list [expr {$stop - $before}] $sign]
    }
}
set cycle 69
foreach case $cases {
    lassign $case edge_end sign
    set base [expr {$cycle * $period}]
    at [expr {$base + 3}] $current
    at [expr {$base + 4}] [level [expr {-$sign}]]
    at [expr {$base + $edge_end - 1}] [level [expr {-$sign}]]
    at [expr {$base + $edge_end}] [level $sign]
    set current [level $sign]
    incr cycle
}
set last $cycle

# 4 quiet samples, 64 rippled ones, then the single edges
set body "vres res 0 70m\n.control\nset num_threads=1\nsave v(out_p) v(out_n)\n"
append body "alter @vripple\[pwl\] = \[ [join $points] \]\n"
append body "tran 0.1n [expr {($last + 1) * $period + 1}]n 0 0.5n\nlet od = v(out_p) - v(out_n)\n"
set names {}
for {set k 1} {$k < $last} {incr k} {
    set name [format sample%02d $k]
    append body "meas tran $name find od at=[expr {($k + 1) * $period + 0.9}]n\n"
    lappend names $name
}
append body "print [join $names]\n.endc\n"
set figures [wholecircuit::run ripple $vdd $temp $parameters $body 1800]

set quiet_samples {}
set rippled {}
for {set k 1} {$k < $last} {incr k} {
    set value [measure::figure $figures [format sample%02d $k]]
    if {$k <= 4} {
        lappend quiet_samples $value
    } else {
        lappend rippled $value
    }
}

puts "code = $code"
puts "gain = [format %.4f $gain]"
puts "error_mv = [format %.4f [expr {1e3 * [measure::peak_error $rippled $quiet_samples $gain]}]]"
