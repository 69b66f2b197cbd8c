# Drawing steps shared by the block scripts in this folder, corners in um

# Place one generated device of the kit (sky130_fd_pr__KIND) with its centre on x y, and keep
# the spot in ::at
proc device {name kind params x y} {
    box values 0 0 0 0
    set base [sky130::sky130_fd_pr__${kind}_defaults]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}[dict merge $base $params]
    select cell $name
    lassign [box values] llx lly urx ury
    move e [expr {round($x / 0.005 - ($llx + $urx) / 2.0)}]i
    move n [expr {round($y / 0.005 - ($lly + $ury) / 2.0)}]i
    select clear
    set ::at($name) [list $x $y]
}

# Paint one box
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Drop a via from metal1 to metal2 centred on x y
proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via from metal2 to metal3 centred on x y
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Contact a bare source or drain stripe of local interconnect up to metal2 at x y
proc stripe {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# Run a horizontal metal line, 0.4 um wide unless told, at height y
proc hline {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Run a vertical metal line, 0.4 um wide unless told, at x
proc vline {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Label a net on a box of metal
proc tag {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
}

# Label a port on a box of metal
proc pin {name layer index x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make $index
}
