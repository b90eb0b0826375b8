if {[llength $argv] != 1} {
    puts stderr "usage: tclsh layout/picture.tcl CELL"
    exit 2
}
set cell [lindex $argv 0]
set layout build/layout/$cell.gds
set picture doc/$cell.png
if {![file exists $layout]} {
    puts stderr "no layout $layout, run make layout first"
    exit 1
}
if {![info exists env(PYTHON_EXE)]} {
    puts stderr "PYTHON_EXE must name a Python with the klayout module"
    exit 1
}

# KLayout draws the layers with the PDK's own colours, wells and implants left out
# so that the devices and wiring stay readable.
set code {
import sys
import klayout.lay as lay

layout, properties, picture = sys.argv[1:4]
hidden = {"nwell.drawing", "dnwell.drawing", "pwell.drawing", "nsdm.drawing", "psdm.drawing",
          "lvtn.drawing", "hvtp.drawing", "areaid.standardc", "npc.drawing"}
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(layout, True)
view.load_layer_props(properties)
view.max_hier()
shown = 0
for node in view.each_layer():
    if node.name.split(" ")[0] in hidden:
        node.visible = False
    elif node.visible:
        shown += 1
if shown == 0:
    sys.exit("no layer is visible")
view.zoom_fit()
view.save_image(picture, 900, 400)
}

exec $env(PYTHON_EXE) - $layout $env(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $picture << $code
puts "wrote $picture ([file size $picture] bytes)"
