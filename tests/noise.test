package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return $path
}

# The estimate of bench/noise.sp runs unchanged on ideal stand-ins for its cells, behind the
# typical models that the harness's next stage needs.
proc stand_in {variant} {
    global root env
    set folder [file join $root build tests noise_stand_in_$variant]
    file delete -force $folder
    file mkdir $folder
    set bench [open [file join $root bench noise.sp]]
    gets $bench
    set body [read $bench]
    close $bench
    foreach include {spice/nastrel.spice bench/controls.spice bench/harness.spice} {
        set body [string map [list ".include $include" ".include [file join $root $include]"] $body]
    }
    set cells [open [file join $root tests cases noise_stand_in.spice]]
    set stand_ins [read $cells]
    close $cells
    switch -- $variant {
        3 {
            set stand_ins [string map {".subckt v2t " ".subckt v2t_nested " ".ends v2t\n" ".ends v2t_nested\n"
                ".subckt v2t_flat " ".subckt v2t " ".ends v2t_flat\n" ".ends v2t\n"} $stand_ins]
        }
        4 {
            set stand_ins [string map {" dnp " " drain_np " " dpn " " drain_pn "} $stand_ins]
        }
    }
    set deck [open [file join $folder deck.sp] w]
    puts $deck "noise estimate on stand-ins, variant $variant"
    puts $deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $deck ".temp 25\n.param vdd=1.8\n.param variant=$variant\n.option rshunt=1e12"
    puts $deck $stand_ins
    puts $deck $body
    close $deck
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec [tool timeout] 600 [tool ngspice] -b deck.sp 2>@1} output]
    } finally {
        cd $here
    }
    return [list $status $output]
}

# Each figure must match its expected value within 3% or 0.005, whichever is larger.
proc figures {output expected} {
    set wrong {}
    foreach {name value} $expected {
        if {![regexp -line "^$name = (\\S+)$" $output -> got] || ![string is double -strict $got]} {
            lappend wrong "$name missing"
        } elseif {abs($got - $value) > max(0.03*abs($value), 0.005)} {
            lappend wrong "$name $got, not $value"
        }
    }
    return $wrong
}

# known answers from the values in tests/cases/noise_stand_in.spice
set kt [expr {1.380649e-23*298.15}]
set gain 3.0
set window 10e-9
set out_slope 2.1e7
set load [expr {15e-6/$out_slope}]
set output 1210e-15
set kn 0.6
set kp 0.9
set plates [expr {$kt*($kn**2*2/600e-15 + $kp**2*2/300e-15)}]
set gate_plates [expr {$kt*($kn**2*2*150e-15/600e-15**2 + $kp**2*2*100e-15/300e-15**2)}]
set batteries [expr {$kt/(120e-15 + 20e-15) + $kt/(100e-15 + 20e-15)}]
set channel [expr {2*4*$kt/100e3/(2*$window)}]
set replica [expr {$kt*(2/300e-15 + 2/400e-15) + $kt/(200e-15 + 10e-15) + $kt/(160e-15 + 10e-15)}]
set step_error [expr {sqrt($replica)/0.05}]
set v1 0.048
set v2 0.15
set slope1 1.2e7
set slope2 2.4e7
set before 4e-9
set between [expr {35e-9 + (0.16212 - 0.096)/0.024e9 - (27e-9 + 0.06012/0.012e9)}]
set ramp_load [expr {21e-6/$slope1}]
set ramp_noise [expr {2*4*$kt/20e3}]
set window_ktc [expr {$step_error*abs($v2/$slope2 - $v1/$slope1)}]
set window_channel [expr {sqrt($ramp_noise/(2*$between)*($between/$ramp_load/$slope2)**2
    + $ramp_noise/(2*$before)*($before/$ramp_load)**2*(1/$slope1 - 1/$slope2)**2)}]
set start [expr {2*$kt/80e-15 + $kt/10e-15/100}]
set stop [expr {2*$kt/120e-15 + $kt/15e-15/100}]
set window_detectors [expr {sqrt($start/(0.8*$slope1)**2 + $stop/(0.7*$slope2)**2)}]
set to_input [expr {1e6*$out_slope/$gain}]

set expected [dict create gain $gain window_ns 10 window_sensitivity [expr {$out_slope*$window/0.2058}] \
    load_ff [expr {1e15*$load}] output_ff [expr {1e15*$output}] coupling_n $kn coupling_p $kp \
    core_battery_ff 100 core_current_ua 17.25 replica_current_ua 24.75 replica_battery_pf 0.16 \
    step_mv 25 v1_mv 48 v2_mv 150 slope_v1_mv_ns 12 slope_v2_mv_ns 24 \
    ramp_load_ff [expr {1e15*$ramp_load}] detector_coupling 0.75 \
    detector_start_uv [expr {1e6*sqrt($start)/0.8}] detector_stop_uv [expr {1e6*sqrt($stop)/0.7}] \
    ktc_plates_uv [expr {1e6*sqrt($plates)/($kn + $kp)}] \
    ktc_gate_plates_uv [expr {1e6*sqrt($gate_plates)/($kn + $kp)}] \
    ktc_batteries_uv [expr {1e6*sqrt($batteries)/($kn + $kp)}] \
    ktc_output_reset_uv [expr {1e6*sqrt(2*$kt/$output)/$gain}] \
    core_channel_uv [expr {1e6*sqrt($channel)*$window/$load/$gain}] \
    v2t_replica_ktc_uv [expr {$window_ktc*$to_input}] \
    v2t_replica_channel_uv [expr {$window_channel*$to_input}] \
    v2t_detectors_uv [expr {$window_detectors*$to_input}]]
dict set expected v2t_gain_uv [expr {sqrt([dict get $expected v2t_replica_ktc_uv]**2
    + [dict get $expected v2t_replica_channel_uv]**2 + [dict get $expected v2t_detectors_uv]**2)}]
set total 0.0
foreach term {ktc_plates_uv ktc_gate_plates_uv ktc_batteries_uv ktc_output_reset_uv core_channel_uv v2t_gain_uv} {
    set total [expr {$total + [dict get $expected $term]**2}]
}
dict set expected noise_uv [expr {sqrt($total)}]

test noise-stand-in-0 {every term against its known answer} -body {
    lassign [stand_in 0] status output
    set wrong [figures $output $expected]
    if {![regexp -line {^frozen_error_mv = (\S+)$} $output -> error] || !(abs($error) < 0.2)} {
        lappend wrong "frozen copies off by [expr {[info exists error] ? $error : {an unprinted amount}}] mV"
    }
    list $status $wrong
} -result {0 {}}

test noise-stand-in-1 {stop detector never crosses} -body {
    lassign [stand_in 1] status output
    list $status [regexp -line {^error: the stop threshold is not above the start threshold} $output]
} -result {1 1}

test noise-stand-in-2 {input plates never shorted} -body {
    lassign [stand_in 2] status output
    list $status [regexp -line {^error: coupling_n is missing or not positive} $output]
} -result {1 1}

test noise-stand-in-3 {flat v2t, every term against its known answer} -body {
    lassign [stand_in 3] status output
    list $status [figures $output $expected]
} -result {0 {}}

test noise-stand-in-4 {core drains under other names} -body {
    lassign [stand_in 4] status output
    list $status [regexp -line {^error: the frozen copies do not reproduce the bias of the transient} $output]
} -result {1 1}

cleanupTests
