set cell [lindex $argv 0]
if {$cell eq ""} {
    puts stderr "usage: tclsh layout/picture.tcl CELL"
    exit 1
}
set gds [file normalize build/layout/$cell.gds]
set png [file normalize doc/$cell.png]
if {![file exists $gds]} {
    puts stderr "no layout at $gds, run make layout first"
    exit 1
}
set layers [file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]

# klayout draws it offscreen from a short macro written next to the layout
set macro [file normalize build/layout/$cell.picture.py]
set channel [open $macro w]
puts $channel [string map [list @GDS@ $gds @PNG@ $png @LYP@ $layers] {
import pya
view = pya.LayoutView()
view.load_layout("@GDS@", True)
view.load_layer_props("@LYP@")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("@PNG@", 900, 600)
}]
close $channel
exec klayout -b -r $macro >@ stdout 2>@ stderr
puts "wrote $png ([file size $png] bytes)"
