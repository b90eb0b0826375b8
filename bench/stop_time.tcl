set root [pwd]
source [file join $root tcl measure.tcl]

set file [open [file join $env(SIGNOFF_DIR) run.log]]
set figures [measure::figures [read $file]]
close $file

set delay [measure::delay_after [measure::figure $figures edge] [measure::figure $figures stop] 50e-9]
puts "stop_ns = [format %.3f [expr {1e9 * $delay}]]"
