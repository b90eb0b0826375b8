# writes doc/function_tt.png from the function bench at the typical corner;
# run from the project root: tclsh doc/waveforms.tcl (needs signoff and gnuplot)

set out build/signoff/waveforms
exec signoff sim signoff/nastrel.toml function --corner tt --out $out >@ stdout 2>@ stderr
set data [file join $out spec function tt waves.txt]
if {![file isfile $data]} {
    error "no waveforms in $data"
}

# wrdata writes a time column before every vector
set script [string map [list DATA $data] {
set terminal pngcairo size 900,700 font ",9" noenhanced
set output "doc/function_tt.png"
set multiplot layout 3,1
set xrange [145:200]
set lmargin 10
set ylabel "phases (V)"
set key outside right
plot "DATA" using ($1*1e9):2 with lines title "clk", \
     "" using ($1*1e9):($4+2) with lines title "rst", \
     "" using ($1*1e9):($6+4) with lines title "shc", \
     "" using ($1*1e9):($22+6) with lines title "thr", \
     "" using ($1*1e9):($20+8) with lines title "start_b", \
     "" using ($1*1e9):($10+10) with lines title "stop_b", \
     "" using ($1*1e9):($8+12) with lines title "amp"
set ylabel "ramps (V)"
plot "DATA" using ($1*1e9):16 with lines title "ramp_p", \
     "" using ($1*1e9):18 with lines title "ramp_n"
set ylabel "outputs (V)"
set xlabel "time (ns)"
plot "DATA" using ($1*1e9):12 with lines title "out_p", \
     "" using ($1*1e9):14 with lines title "out_n"
unset multiplot
}]
set pipe [open "|gnuplot" w]
puts $pipe $script
close $pipe
