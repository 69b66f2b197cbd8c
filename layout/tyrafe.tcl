# tyrafe macro layout

# Keep the drawn blocks exactly as signed off
gds readonly true
foreach block {tyrafe_input tyrafe_output tyrafe_feedback tyrafe_bias} {
    gds read $block.gds
}

load tyrafe -silent
units internal
snap internal

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place a block with its origin on x0 y0, flipped left to right (sideways) or top to
# bottom (upsidedown) if asked
proc place {name cell flip x0 y0} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $name
    select cell $name
    lassign [box values] left bottom right top
    set dx [expr {round($x0 * 200)}]
    set dy [expr {round($y0 * 200)}]
    switch $flip {
        sideways {
            sideways
            set dx [expr {$dx - $left - $right}]
        }
        upsidedown {
            upsidedown
            set dy [expr {$dy - $bottom - $top}]
        }
    }
    move e ${dx}i
    move n ${dy}i
    select clear
    set ::flip($name) [list $flip $x0 $y0]
}

# Return the macro's coordinates of a point x y of a placed block
proc at {name x y} {
    lassign $::flip($name) flip x0 y0
    switch $flip {
        sideways {return [list [expr {$x0 - $x}] [expr {$y0 + $y}]]}
        upsidedown {return [list [expr {$x0 + $x}] [expr {$y0 - $y}]]}
        default {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
    }
}

# Drop a via from metal3 to metal4 centred on x y, with pads large enough for the
# minimum area where it ends a stack
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack vias on x y from metal1 (or metal2, metal3) up to metal4
proc stack {x y {from 1}} {
    if {$from <= 1} {via1 $x $y}
    if {$from <= 2} {via2 $x $y}
    via3 $x $y
}

# Floorplan, in um from the lower left corner
set width 194.0
set height 160.0

# Rings, vss outside and vdd inside, each 1.2 um of metal4
set ring 1.2
set vss_in $ring
set vdd_out 1.8
set vdd_in [expr {$vdd_out + $ring}]

# Place the blocks: input low on the west, feedback above it mirrored so that its
# gates face the west edge, output low on the east, and bias above the output upside
# down, so that its lines to the output leave from the edge facing it
puts "placing the blocks"
place input tyrafe_input none 5.4 3.3
place feedback tyrafe_feedback sideways 99.8 64.5
place output tyrafe_output none 102.3 2.3
place bias tyrafe_bias upsidedown 102.3 114.585

# Draw both rings
puts "drawing the rings"
foreach {layer low high} [list m4 0.0 $vss_in m4 $vdd_out $vdd_in] {
    rect $layer $low $low [expr {$width - $low}] $high
    rect $layer $low [expr {$height - $high}] [expr {$width - $low}] [expr {$height - $low}]
    rect $layer $low $low $high [expr {$height - $low}]
    rect $layer [expr {$width - $high}] $low [expr {$width - $low}] [expr {$height - $low}]
}

# Routing columns, in the west band and in the channel east of the input and feedback
set xinn 4.3
set xcolumn [dict create fa 84.0 gp 85.5 fb 87.0 gn 88.5]
set xbias [dict create pfold 96.4 pcas 97.2 ntail 97.9 ncas 98.6]
set xdown [dict create pd 99.3 iabn 100.0 iabp 100.7 pdb 101.4]
set xvss_bias 130.0
set xvss_output 101.4

# Routing tracks, under the rings and in the gap over the output
set ypd 2.4
set ygap [dict create pd 78.1 iabn 77.4 iabp 76.7 pdb 76.0]
set yvref [expr {$height - 2.4}]
set yiref [expr {$height - 0.6}]

# Bring inp and chop in from the west edge
puts "wiring the input"
foreach net {inp chop} {
    lassign [at input 0.25 [dict get {inp 34.1 chop 39.5} $net]] x y
    hline m2 0.0 [expr {$x + 0.25}] $y
}

# Run inn up the west band into the end of the feedback's inn strap at its gain-20 gates
# The column stands 1.1 um off the vdd ring and crosses only chop and two vdd straps.
lassign [at input 0.25 35.1] x y
hline m2 [expr {$xinn - 0.2}] [expr {$x + 0.25}] $y
via2 $xinn $y
lassign [at feedback 91.82 15.14] xtap ytap
vline m3 $xinn [expr {$y - 0.2}] [expr {$ytap + 0.2}]
via2 $xinn $ytap
hline m2 [expr {$xinn - 0.2}] [expr {$xtap + 0.2}] $ytap

# Run pfold east over the input block in metal4, above its own gate strap, so that it
# stays out of the west band beside inn
lassign [at input 2.5 47.65] x y
stack $x $y 2
set ypfold [lindex [at input 0.0 48.45] 1]
rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$ypfold + 0.2}]
set xcol [dict get $xbias pfold]
hline m4 [expr {$x - 0.25}] [expr {$xcol + 0.25}] $ypfold
via3 $xcol $ypfold

# Join the input's east edge to the output's west edge, one column a net
puts "wiring the input to the output"
foreach {net yin yout} {fa 49.5 56.0 gp 45.8 59.3 fb 14.0 61.5 gn 3.4 58.2} {
    set xcol [dict get $xcolumn $net]
    lassign [at input 75.75 $yin] x1 y1
    lassign [at output 0.3 $yout] x2 y2
    hline m2 [expr {$x1 - 0.25}] [expr {$xcol + 0.2}] $y1
    via2 $xcol $y1
    vline m3 $xcol [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
    via2 $xcol $y2
    hline m2 [expr {$xcol - 0.2}] [expr {$x2 + 0.3}] $y2
}

# Start the bias lines up the channel from the input's east edge
foreach {net yin} {pcas 47.65 ntail 25.675 ncas 8.7} {
    set xcol [dict get $xbias $net]
    lassign [at input 75.75 $yin] x y
    hline m2 [expr {$x - 0.25}] [expr {$xcol + 0.2}] $y
    via2 $xcol $y
    set ystart($net) $y
}
set ystart(pfold) $ypfold

# Run pd from the west edge under the rings to the output's pd
puts "wiring pd and the lines from the bias"
set xcol [dict get $xdown pd]
hline m2 0.0 [expr {$xcol + 0.2}] $ypd
via2 $xcol $ypd
lassign [at output 0.3 52.12] x y
via2 $xcol $y
hline m2 [expr {$xcol - 0.2}] [expr {$x - 0.1}] $y
via1 [expr {$x - 0.3}] $y
rect m1 [expr {$x - 0.48}] [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.115}]

# Enter the output's iabn, iabp and pdb from their channel columns
foreach {net yout} {iabn 57.1 iabp 60.4} {
    set xcol [dict get $xdown $net]
    lassign [at output 0.3 $yout] x y
    via2 $xcol $y
    hline m2 [expr {$xcol - 0.2}] [expr {$x + 0.3}] $y
    set ystart($net) $y
}
set xcol [dict get $xdown pdb]
lassign [at output 0.3 65.86] x y
via2 $xcol $y
hline m2 [expr {$xcol - 0.2}] [expr {$x - 0.1}] $y
via1 [expr {$x - 0.3}] $y
rect m1 [expr {$x - 0.48}] [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.115}]
set ystart(pdb) $y
set ystart(pd) $ypd

# Tie the input's vss bar down to the vss ring under the vdd ring
puts "wiring the supplies"
foreach x {12.0 41.0 70.0} {
    lassign [at input $x 0.3] x y
    rect m1 [expr {$x - 0.5}] 0.2 [expr {$x + 0.5}] $y
    stack $x 0.6
}

# Tie the input's vdd bar and the feedback's vdd line to the west vdd ring
set xring [expr {($vdd_out + $vdd_in) / 2.0}]
lassign [at input 2.3 54.6] x y
rect m1 [expr {$xring - 0.4}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
stack $xring $y
foreach yline {30.0 60.0 75.0} {
    lassign [at feedback 94.2 $yline] x y
    rect m1 [expr {$xring - 0.4}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    stack $xring $y
}

# Take the feedback's vss over its gates in metal4 and under the vdd ring in metal3
set xvss_ring [expr {$vss_in / 2.0}]
lassign [at feedback 74.155 51.0] x y
stack $x $y
rect m4 [expr {$xinn - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
via3 $xinn $y
hline m3 [expr {$xvss_ring - 0.2}] [expr {$xinn + 0.2}] $y
via3 $xvss_ring $y

# Drop the output's vss down the channel to the vss ring
lassign [at output 0.5 46.75] x y
rect m1 [expr {$xvss_output - 0.2}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
via1 $xvss_output $y
via2 $xvss_output $y
vline m3 $xvss_output [expr {$vss_in / 2.0 - 0.2}] [expr {$y + 0.2}]
via3 $xvss_output [expr {$vss_in / 2.0}]

# Bring vref and range in from the west edge
puts "wiring vref, range and out"
lassign [at feedback 68.835 93.0] x y
rect m1 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$yvref + 0.25}]
via1 $x $yvref
hline m2 0.0 [expr {$x + 0.2}] $yvref
lassign [at feedback 82.5 70.0] x y
set yrange $y
hline m2 0.0 [expr {$x + 0.14}] $y
via2 $x $y

# Take out from the output devices' drain plate up past the bias to the top of the string
# The string taps out at the drain plate, the shortest way up out of the output block, and
# the east strap carries the ADC's current alone.
lassign [at output 59.7 56.0] x y
set xout $x
set yplate $y
rect m4 [expr {$xout - 1.0}] $yplate [expr {$xout + 1.0}] [expr {$height - $vdd_in - 0.3}]
rect via3 [expr {$xout - 0.8}] [expr {$yplate + 0.2}] [expr {$xout + 0.8}] [expr {$yplate + 5.2}]
set ybend [expr {$height - $vdd_in - 0.8}]
rect m3 [expr {$xout - 1.0}] [expr {$ybend - 0.2}] [expr {$xout + 1.0}] [expr {$yvref + 0.4}]
rect via3 [expr {$xout - 0.8}] [expr {$ybend - 0.1}] [expr {$xout + 0.8}] [expr {$ybend + 0.4}]
lassign [at feedback 5.565 93.0] x y
rect m1 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$yvref + 0.25}]
via1 $x $yvref
via2 $x $yvref
rect m3 [expr {$x - 0.2}] [expr {$yvref - 0.4}] [expr {$xout + 1.0}] [expr {$yvref + 0.4}]

# Take out, vsso and vddo to the east edge
lassign [at output 88.58 31.0] x y
rect m3 [expr {$x - 0.5}] [expr {$y - 1.0}] $width [expr {$y + 1.0}]
set yout $y
lassign [at output 88.58 45.0] x y
rect m2 [expr {$x - 0.5}] [expr {$y - 1.0}] $width [expr {$y + 1.0}]
set yvsso $y
lassign [at output 88.58 71.86] x y
rect m1 [expr {$x - 0.5}] [expr {$y - 1.14}] $width [expr {$y + 1.14}]
set yvddo $y

# Finish the bias lines at the bias block's west edge
puts "wiring the bias block"
foreach {net ypin} {pfold 34.42 pcas 2.6 ntail 1.4 ncas 2.0} {
    set xcol [dict get $xbias $net]
    lassign [at bias 0.25 $ypin] x y
    vline m3 $xcol [expr {$ystart($net) - 0.2}] [expr {$y + 0.2}]
    via2 $xcol $y
    hline m2 [expr {$xcol - 0.2}] [expr {$x + 0.25}] $y
}

# Drop pd, iabn, iabp and pdb from the bias block's lower edge into the gap over the
# output, then west to their channel columns and down
foreach {net xpin} {pd 28.77 iabn 18.845 iabp 42.2 pdb 40.7} {
    set xcol [dict get $xdown $net]
    set ytrack [dict get $ygap $net]
    lassign [at bias $xpin 35.335] x y
    via2 $x $y
    vline m3 $x [expr {$ytrack - 0.2}] [expr {$y + 0.2}]
    via2 $x $ytrack
    hline m2 [expr {$xcol - 0.2}] [expr {$x + 0.2}] $ytrack
    via2 $xcol $ytrack
    vline m3 $xcol [expr {$ystart($net) - 0.2}] [expr {$ytrack + 0.2}]
}

# Bridge the bias block's vdd strap down to the output's vdd rail, and run it east to the ring
set ylow [lindex [at output 0.0 72.0] 1]
set yhigh [lindex [at bias 0.0 35.085] 1]
foreach xbridge {104.0 114.0 126.0 134.0} {
    rect m1 $xbridge $ylow [expr {$xbridge + 1.0}] $yhigh
}
lassign [at bias 42.59 35.585] x y
set xring [expr {$width - ($vdd_out + $vdd_in) / 2.0}]
rect m1 [expr {$x - 0.5}] $y [expr {$xring + 0.4}] [expr {$y + 1.0}]
stack $xring [expr {$y + 0.5}]

# Take the bias block's vss strap up to the vss ring
lassign [at bias 0.0 0.25] x y
set yring [expr {$height - $vss_in / 2.0}]
rect m1 [expr {$xvss_bias - 0.5}] [expr {$y - 0.25}] [expr {$xvss_bias + 0.5}] [expr {$yring + 0.3}]
stack $xvss_bias $yring

# Take iref up from the bias block's upper edge and west under the vss ring
lassign [at bias 0.4 0.25] x y
vline m2 $x [expr {$y - 0.25}] [expr {$yiref + 0.2}]
hline m2 0.0 [expr {$x + 0.2}] $yiref

# Label the ports in schematic order
puts "labelling the ports"
set ylabel 80.0
pin vdd m4 1 $vdd_out $ylabel $vdd_in [expr {$ylabel + 2.0}]
port use power
pin vss m4 2 0.0 $ylabel $vss_in [expr {$ylabel + 2.0}]
port use ground
pin vddo m1 3 [expr {$width - 0.5}] [expr {$yvddo - 1.14}] $width [expr {$yvddo + 1.14}]
port use power
pin vsso m2 4 [expr {$width - 0.5}] [expr {$yvsso - 1.0}] $width [expr {$yvsso + 1.0}]
port use ground
lassign [at input 0.25 34.1] x y
pin inp m2 5 0.0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
pin vref m2 6 0.0 [expr {$yvref - 0.2}] 0.5 [expr {$yvref + 0.2}]
pin iref m2 7 0.0 [expr {$yiref - 0.2}] 0.5 [expr {$yiref + 0.2}]
pin range m2 8 0.0 [expr {$yrange - 0.2}] 0.5 [expr {$yrange + 0.2}]
pin pd m2 9 0.0 [expr {$ypd - 0.2}] 0.5 [expr {$ypd + 0.2}]
lassign [at input 0.25 39.5] x y
pin chop m2 10 0.0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}]
pin out m3 11 [expr {$width - 0.5}] [expr {$yout - 1.0}] $width [expr {$yout + 1.0}]
foreach net {inp vref iref range pd chop} {
    port $net class input
}
port out class output

# Write the GDS and the abstract
select top cell
puts "tyrafe bbox [box values]"
gds write tyrafe.gds
lef write tyrafe -hide
quit -noprompt
