namespace eval wholecircuit {
    variable root [pwd]
    variable runs 0
    variable search_session ""
    variable search_folder ""
    variable search_probes 0

    # three cycles a code, at most six probes for 32 codes
    variable probe_ns 150
    variable probe_limit 6
}

proc wholecircuit::header {vdd temp} {
    global env
    set file [open $env(SIGNOFF_HEADER)]
    set text [read $file]
    close $file
    return [measure::retarget_header $text $vdd $temp]
}

proc wholecircuit::folder {name} {
    global env
    variable runs
    set folder [file join $env(SIGNOFF_DIR) [format %02d_%s [incr runs] $name]]
    file mkdir $folder
    return $folder
}

# body holds the stimulus and, for a batch run, the control block; controls 0
# leaves the trim code and calibration lines to the body
proc wholecircuit::deck {folder name vdd temp parameters body {controls 1}} {
    global env
    variable root
    set deck [file join $folder run.sp]
    set file [open $deck w]
    puts $file "nastrel $name"
    puts $file [header $vdd $temp]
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
    return run.sp
}

proc wholecircuit::run {name vdd temp parameters body seconds {controls 1}} {
    set folder [folder $name]
    set deck [deck $folder $name $vdd $temp $parameters $body $controls]
    return [measure::figures [measure::run_ngspice $folder $deck $seconds]]
}

# held outputs for +35 mV and -35 mV after one cycle of warm-up, with the
# second cycle's stop and reset release
proc wholecircuit::held {vdd temp code name} {
    set body {
vres res 0 pwl(0 35m 100n 35m 100.2n -35m)
.control
set num_threads=1
save v(out_p) v(out_n) v(in_p) v(in_n) v(xdut.amp) v(xdut.rst)
tran 0.1n 151n 0 0.5n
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
    search_open
    if {[catch {measure::search_code {wholecircuit::search_gain} 3.0 0 31} result options]} {
        catch {search_close}
        return -options $options $result
    }
    search_close
    foreach pair [dict get $result trials] {
        puts stderr "search: code [lindex $pair 0] gain [lindex $pair 1]"
    }
    return [dict get $result code]
}

# The search runs as one transient. Each probe sets the code on the control
# sources 1 ns after the rising edge, while the previous sample is held and the
# ramps are in reset, then takes a cycle of warm-up at +35 mV and one sample at
# +35 mV and one at -35 mV, as a fresh held run does.
proc wholecircuit::search_open {} {
    variable search_session
    variable search_probes
    variable probe_ns
    variable probe_limit
    variable search_folder
    set folder [folder search]
    set search_folder $folder
    set body "vres res 0 pulse(35m -35m 100n 200p 200p 49.8n ${probe_ns}n)"
    set deck [deck $folder search 1.8 25 "code=0 half=0 calen=0 calneg=0 vcal=60m" $body]
    set search_session [measure::session_open $folder $deck [expr {300 * $probe_limit}]]
    set search_probes 0
    measure::session_send $search_session \
        "set num_threads=1\nsave v(out_p) v(out_n) v(in_p) v(in_n)"
}

proc wholecircuit::search_gain {code} {
    variable search_session
    variable search_probes
    variable probe_ns
    variable probe_limit
    if {$search_probes >= $probe_limit} {
        error "search needs more than $probe_limit probes"
    }
    set code [measure::integer $code code]
    set base [expr {$probe_ns * $search_probes}]
    set end [expr {$base + $probe_ns + 1}]

    set commands {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alter vc$bit = [expr {1.8 * (($code >> $bit) & 1)}]"
    }
    if {$search_probes == 0} {
        set stop [expr {$probe_ns * ($probe_limit + 1)}]
        lappend commands "stop when time > ${end}n" "tran 0.1n ${stop}n 0 0.5n"
    } else {
        lappend commands "delete all" "stop when time > ${end}n" "resume"
    }
    measure::session_send $search_session [join $commands \n]
    incr search_probes

    set measures [list \
        "let od = v(out_p) - v(out_n)" \
        "let id = v(in_p) - v(in_n)" \
        "meas tran out_pos find od at=[expr {$base + 100.9}]n" \
        "meas tran out_neg find od at=[expr {$base + 150.9}]n" \
        "meas tran in_pos find id at=[expr {$base + 75}]n" \
        "meas tran in_neg find id at=[expr {$base + 125}]n"]
    set figures [measure::figures [measure::session_send $search_session [join $measures \n]]]
    return [held_gain $figures]
}

proc wholecircuit::search_close {} {
    variable search_session
    variable search_folder
    set session $search_session
    set search_session ""
    set log [measure::session_close $session]
    set file [open [file join $search_folder run.log] w]
    puts -nonewline $file $log
    close $file
}

# Production trim: the shipped trim FSM, cosimulated through d_cosim, drives the
# code and calibration pins from trim_start (two cycles after the reset release)
# until trim_done and one cycle more. Returns the clocks it took and the code it
# stored. Times in ns.
namespace eval wholecircuit {
    variable trim_period 50
    variable trim_release 51
    variable trim_start 101
    variable trim_max_clocks 48
}

proc wholecircuit::trim_level {figures name vdd} {
    set value [measure::figure $figures $name]
    if {$value < 0.1 * $vdd} {
        return 0
    }
    if {$value > 0.9 * $vdd} {
        return 1
    }
    error "$name ends at $value V, neither low nor high"
}

proc wholecircuit::trim_deck {vdd library} {
    variable trim_period
    variable trim_release
    variable trim_start
    variable trim_max_clocks
    variable root
    set period $trim_period
    set release $trim_release
    set start $trim_start
    set max_clocks $trim_max_clocks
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

proc wholecircuit::production_trim {vdd temp} {
    variable root
    variable trim_period
    variable trim_max_clocks
    set period $trim_period
    set library [file join $root build cosim trim_cosim.so]
    if {![file isfile $library]} {
        error "$library is missing; build it with make cosim"
    }
    set began [clock milliseconds]
    set figures [run trim $vdd $temp "vcal=60m" [trim_deck $vdd $library] 1800 0]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]

    # clock edges from the one before trim_start to the one that raised trim_done
    set scale 1e9
    set clock [expr {$scale * [measure::figure $figures t_clock]}]
    set started [expr {$scale * [measure::figure $figures t_start]}]
    set done [expr {$scale * [measure::figure $figures t_done]}]
    set end [expr {$scale * [measure::figure $figures t_end]}]
    set clocks [expr {int(floor(($done - $clock) / $period)) - int(floor(($started - $clock) / $period))}]
    if {$clocks < 1} {
        error "trim_done rose at $done ns, before the first clock after trim_start at $started ns"
    }
    if {$clocks > $trim_max_clocks} {
        error "trim_done rose $clocks clocks after trim_start, later than the $trim_max_clocks allowed"
    }
    if {$end < $done + $period - 1} {
        error "simulation ended at $end ns, less than a cycle after trim_done at $done ns"
    }
    puts stderr [format "trim: %.0f ns in %.0f s, %.2f s a cycle" $end $seconds [expr {$seconds * $period / $end}]]

    # final state
    if {[measure::figure $figures readback_max] > $vdd / 2.0} {
        error "the readback error flag rose during the trim"
    }
    foreach {name value} {cal_en_end 0 cal_neg_end 0 ch_end 0 done_end 1} {
        if {[trim_level $figures $name $vdd] != $value} {
            error "$name is not $value after trim_done"
        }
    }
    set code 0
    foreach bit {4 3 2 1 0} {
        set code [expr {2 * $code + [trim_level $figures c${bit}_end $vdd]}]
    }
    return [list $clocks $code]
}
