# trim search, then 70 mV DC under 50 mVpp supply ripple at 7.3 MHz with 1 ns edges:
# 4 quiet samples, 64 rippled ones, and single edges placed on the reset release and just before stop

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
set quiet [wholecircuit::run quiet $vdd $temp $parameters $body 600]
set gain [measure::held_gain \
    [measure::figure $quiet in_pos] [measure::figure $quiet out_pos] \
    [measure::figure $quiet in_neg] [measure::figure $quiet out_neg]]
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
set points [list 0 0]
set start [expr {5 * $period}]
set end [expr {69 * $period}]
set sign 1
for {set edge $start} {$edge < $end} {set edge [expr {$edge + $ripple_period / 2}]} {
    at $edge [level [expr {-$sign}]]
    at [expr {$edge + 1}] [level $sign]
    set sign [expr {-$sign}]
}
set current [level [expr {-$sign}]]

# single edges, each ending at a chosen instant of its own cycle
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

# main run, one held sample a clock
set body "vres res 0 70m\n.control\nset num_threads=1\nsave v(out_p) v(out_n)\n"
append body "alter @vripple\[pwl\] = \[ [join $points] \]\n"
append body "tran 0.1n [expr {($last + 1) * $period + 1}]n\nlet od = v(out_p) - v(out_n)\n"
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
