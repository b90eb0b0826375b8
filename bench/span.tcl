set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

# two settling cycles at zero, then one held sample a level
set levels {0 35m -35m 70m -70m}
set cycles [expr {2 + [llength $levels]}]

set points "0 0"
set previous 0
set time 100
foreach level $levels {
    append points " ${time}n $previous [expr {$time + 0.2}]n $level"
    set previous $level
    incr time 50
}

# input read in the track phase, output as the next stage takes it
set body "vres res 0 pwl($points)\n.control\nset num_threads=1\n"
append body "save v(out_p) v(out_n) v(in_p) v(in_n) v(xdut.amp)\n"
append body "tran 0.1n [expr {$cycles * 50 + 1}]n 0 0.5n\n"
append body "let od = v(out_p) - v(out_n)\nlet id = v(in_p) - v(in_n)\n"
set names {}
for {set k 0} {$k < [llength $levels]} {incr k} {
    set cycle [expr {$k + 2}]
    append body "meas tran in$k find id at=[expr {$cycle * 50 + 25}]n\n"
    append body "meas tran out$k find od at=[expr {($cycle + 1) * 50 + 0.9}]n\n"
    lappend names in$k out$k
}
append body "meas tran start when v(xdut.amp)=0.9 rise=$cycles\n"
append body "meas tran stop when v(xdut.amp)=0.9 fall=$cycles\n"
append body "print [join $names] start stop\n.endc\n"

set gains [dict create]
foreach code {0 16 31} {
    set figures [wholecircuit::run code$code $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) \
        "code=$code half=0 calen=0 calneg=0 vcal=60m" $body 900]
    set inputs {}
    set outputs {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lappend inputs [measure::figure $figures in$k]
        lappend outputs [measure::figure $figures out$k]
    }
    set window [expr {[measure::figure $figures stop] - [measure::figure $figures start]}]
    dict set gains $code [measure::slope $inputs $outputs]
    puts "gain_$code = [format %.5f [dict get $gains $code]]"
    puts "window_${code}_ns = [format %.3f [expr {1e9 * $window}]]"
}

puts "down_pct = [format %.3f [measure::span_pct [dict get $gains 0] [dict get $gains 16]]]"
puts "up_pct = [format %.3f [measure::span_pct [dict get $gains 31] [dict get $gains 16]]]"
