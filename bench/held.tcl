set root [pwd]
source [file join $root tcl measure.tcl]

set file [open [file join $env(SIGNOFF_DIR) run.log]]
set figures [measure::figures [read $file]]
close $file

proc gain_at {level} {
    global figures
    return [measure::held_gain \
        [measure::figure $figures in_pos$level] [measure::figure $figures out_pos$level] \
        [measure::figure $figures in_neg$level] [measure::figure $figures out_neg$level]]
}

set large [gain_at 70]
set small [gain_at 35]
set memory [measure::memory [measure::figure $figures out_after_pos] \
    [measure::figure $figures out_after_neg] $small]

puts "gain_70 = [format %.5f $large]"
puts "gain_35 = [format %.5f $small]"
puts "linearity_pct = [format %.4f [expr {100 * [measure::linearity $large $small]}]]"
puts "memory_signed_mv = [format %.4f [expr {1e3 * $memory}]]"
puts "memory_mv = [format %.4f [expr {1e3 * abs($memory)}]]"
