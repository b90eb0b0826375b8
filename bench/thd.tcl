set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

set points 64
set cycles 7
set frequency [expr {$cycles * 20e6 / $points}]

# trim at 1.8 V and 25 C, record at the run's supply and temperature
set code [wholecircuit::trimmed_code]

# one cycle of warm-up, then one held sample a clock, read as the next stage takes it
set body "vres res 0 sin(0 70m $frequency 0 0 0)\n.control\nset num_threads=1\nsave v(out_p) v(out_n)\n"
append body "tran 0.1n [expr {($points + 1) * 50 + 1}]n 0 0.5n\nlet od = v(out_p) - v(out_n)\n"
set names {}
for {set k 1} {$k <= $points} {incr k} {
    set name [format sample%02d $k]
    append body "meas tran $name find od at=[expr {($k + 1) * 50 + 0.9}]n\n"
    lappend names $name
}
append body "print [join $names]\n.endc\n"
set figures [wholecircuit::run thd $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) \
    "code=$code half=0 calen=0 calneg=0 vcal=60m" $body 1800]

set samples {}
foreach name $names {
    lappend samples [measure::figure $figures $name]
}

puts "code = $code"
puts "thd_dbc = [format %.2f [measure::thd_dbc $samples $cycles]]"
