set root [pwd]
source [file join $root tcl measure.tcl]
source [file join $root bench wholecircuit.tcl]

set vdd [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
set temp [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set library [file join $root build cosim trim_cosim.so]

# times in ns
set period 50
set release 51
set start 101
set max_clocks 48

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

proc level {figures name} {
    global vdd
    set value [measure::figure $figures $name]
    if {$value < 0.1 * $vdd} {
        return 0
    }
    if {$value > 0.9 * $vdd} {
        return 1
    }
    fail "$name ends at $value V, neither low nor high"
}

proc trim_deck {} {
    global root vdd library period release start max_clocks
    set threshold [expr {$vdd / 2.0}]
    set edge [expr {$period * ($start / $period)}]
    # One cycle and 2 ns of bridge delays past the last allowed clock, so that a
    # trim done at that clock still gets its extra cycle.
    set bound [expr {$edge + ($max_clocks + 1) * $period + 2}]
    return [subst {
vres res 0 0
vrst rst_n 0 pwl(0 0 ${release}n 0 [expr {$release + 0.1}]n {vdd})
vstart trim_start 0 pwl(0 0 ${start}n 0 [expr {$start + 0.1}]n {vdd})
.model trim_cosim d_cosim simulation="$library" delay=0.5n
.include [file join $root bench trim_logic.spice]
.control
set num_threads=1
save clk trim_start trim_done readback c0 c1 c2 c3 c4 ch cal_en cal_neg

* until trim_done, then one more cycle
stop when v(trim_done) > $threshold
tran 0.1n ${bound}n 0 0.5n
let last = length(time) - 1
if time\[last\] ge ${bound}n - 0.1n or v(trim_done)\[last\] lt $threshold
  echo error: trim_done did not rise within $max_clocks clocks of trim_start
  quit 1
end
let finish = time\[last\] + ${period}n
delete all
stop when time > \$&finish
resume

let last = length(time) - 1
let t_end = time\[last\]
meas tran t_clock when v(clk)=$threshold rise=1
meas tran t_start when v(trim_start)=$threshold rise=1
meas tran t_done when v(trim_done)=$threshold rise=1
meas tran readback_max max v(readback)
let c0_end = v(c0)\[last\]
let c1_end = v(c1)\[last\]
let c2_end = v(c2)\[last\]
let c3_end = v(c3)\[last\]
let c4_end = v(c4)\[last\]
let ch_end = v(ch)\[last\]
let cal_en_end = v(cal_en)\[last\]
let cal_neg_end = v(cal_neg)\[last\]
let done_end = v(trim_done)\[last\]
print t_end t_clock t_start t_done readback_max
print c0_end c1_end c2_end c3_end c4_end ch_end cal_en_end cal_neg_end done_end
.endc
}]
}

proc trim {} {
    global vdd temp library period max_clocks
    if {![file isfile $library]} {
        fail "$library is missing; build it with make cosim"
    }
    set began [clock milliseconds]
    set figures [wholecircuit::run trim $vdd $temp "vcal=60m" [trim_deck] 1800 0]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]

    # clock edges from the one before trim_start to the one that raised trim_done
    set scale 1e9
    set clock [expr {$scale * [measure::figure $figures t_clock]}]
    set started [expr {$scale * [measure::figure $figures t_start]}]
    set done [expr {$scale * [measure::figure $figures t_done]}]
    set end [expr {$scale * [measure::figure $figures t_end]}]
    set clocks [expr {int(floor(($done - $clock) / $period)) - int(floor(($started - $clock) / $period))}]
    if {$clocks < 1} {
        fail "trim_done rose at $done ns, before the first clock after trim_start at $started ns"
    }
    if {$clocks > $max_clocks} {
        fail "trim_done rose $clocks clocks after trim_start, later than the $max_clocks allowed"
    }
    if {$end < $done + $period - 1} {
        fail "simulation ended at $end ns, less than a cycle after trim_done at $done ns"
    }
    puts stderr [format "trim: %.0f ns in %.0f s, %.2f s a cycle" $end $seconds [expr {$seconds * $period / $end}]]

    # final state
    if {[measure::figure $figures readback_max] > $vdd / 2.0} {
        fail "the readback error flag rose during the trim"
    }
    foreach {name value} {cal_en_end 0 cal_neg_end 0 ch_end 0 done_end 1} {
        if {[level $figures $name] != $value} {
            fail "$name is not $value after trim_done"
        }
    }
    set code 0
    foreach bit {4 3 2 1 0} {
        set code [expr {2 * $code + [level $figures c${bit}_end]}]
    }
    return [list $clocks $code]
}

if {[catch {
    lassign [trim] clocks code
    set gain [wholecircuit::gain $vdd $temp $code final]
} message]} {
    fail $message
}

puts "clocks = $clocks"
puts "code = $code"
puts "gain = [format %.5f $gain]"
