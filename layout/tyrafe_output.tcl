# tyrafe_output layout

drc off
load tyrafe_output -silent
units internal
snap internal

# Round to the 5 nm grid
proc um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc wire {layer x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    paint $layer
}

# Place a generated device with its origin at x y
proc device {name type params x y} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}[dict merge [sky130::${type}_defaults] $params]
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set dx [expr {$x + [lindex $fixed 0] * 0.005}]
    set dy [expr {$y + [lindex $fixed 1] * 0.005}]
    select cell $name
    if {$dx >= 0} {move e [um $dx]um} else {move w [um [expr {-$dx}]]um}
    if {$dy >= 0} {move n [um $dy]um} else {move s [um [expr {-$dy}]]um}
    select clear
}

# Join the strips of one parity to a metal2 bus centred at y, contacting bare
# strips of local interconnect up to metal1 under the bus
proc bus {cx nf pitch parity y half {bare 0}} {
    set first {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        wire metal1 [expr {$x - 0.13}] [expr {$y - $half + 0.07}] [expr {$x + 0.13}] [expr {$y + $half - 0.07}]
        if {$bare} {
            wire viali [expr {$x - 0.085}] [expr {$y - $half + 0.15}] [expr {$x + 0.085}] [expr {$y + $half - 0.15}]
        }
        wire via1 [expr {$x - 0.13}] [expr {$y - $half + 0.1}] [expr {$x + 0.13}] [expr {$y + $half - 0.1}]
        if {$first eq {}} {set first $x}
        set last $x
    }
    wire metal2 [expr {$first - 0.225}] [expr {$y - $half}] [expr {$last + 0.225}] [expr {$y + $half}]
}

# Extend the strips of one parity in metal1 from y0 to y1 (sources onto a ring)
proc tie {cx nf pitch parity y0 y1} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        wire metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    }
}

# Join the gate contacts of fingers x0 to x1 (finger centres) at the pad row y
proc gatebar {x0 x1 y pad} {
    wire metal1 [expr {$x0 - $pad}] $y [expr {$x1 + $pad}] [expr {$y + 0.23}]
}

# Run metal3 from a bus at ybus to a track at ytrack
proc stub {x ybus vhalf ytrack} {
    wire via2 [expr {$x - 0.15}] [expr {$ybus - $vhalf}] [expr {$x + 0.15}] [expr {$ybus + $vhalf}]
    if {$ytrack > $ybus} {
        wire metal3 [expr {$x - 0.25}] [expr {$ybus - $vhalf - 0.1}] [expr {$x + 0.25}] [expr {$ytrack + 0.25}]
    } else {
        wire metal3 [expr {$x - 0.25}] [expr {$ytrack - 0.25}] [expr {$x + 0.25}] [expr {$ybus + $vhalf + 0.1}]
    }
    wire via2 [expr {$x - 0.15}] [expr {$ytrack - 0.15}] [expr {$x + 0.15}] [expr {$ytrack + 0.15}]
}

# Run metal1 from a gate bar at ybar to a track at ytrack
proc gatestub {x ybar ytrack} {
    if {$ytrack > $ybar} {
        wire metal1 [expr {$x - 0.16}] $ybar [expr {$x + 0.16}] [expr {$ytrack + 0.2}]
    } else {
        wire metal1 [expr {$x - 0.16}] [expr {$ytrack - 0.2}] [expr {$x + 0.16}] [expr {$ybar + 0.23}]
    }
    wire via1 [expr {$x - 0.13}] [expr {$ytrack - 0.13}] [expr {$x + 0.13}] [expr {$ytrack + 0.13}]
}

proc track {x0 x1 y} {
    wire metal2 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    label $name c $layer
    port make
}

# Rows and tracks
set yn 51.0
set yp 67.0
set ynbus_hi [expr {$yn + 1.445}]
set ynbus_lo [expr {$yn - 1.755}]
set ypbus_hi [expr {$yp + 1.78}]
set ypbus_lo [expr {$yp - 1.42}]
set yngate [expr {$yn + 3.005}]
set ypgate [expr {$yp - 3.255}]
for {set t 0} {$t < 6} {incr t} {
    set track($t) [expr {$yn + 5.0 + 1.1 * $t}]
}

set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
set loop {w 6 l 0.7}

# Place the NMOS row, loop devices sharing tap columns
# Neighbouring rings overlap 0.04 um short of a full column to keep the hvntm 0.7 um apart.
# The covered right column carries no contacts, because they would collide with the next ring's.
set xpdn 2.56
set xnfloat 5.82
set xnclass 10.17
set xnstack2 14.52
set xnstack1 18.87
set inner {nf 3 botc 0 viagb 100 grc 0}
device pdn $nmos {w 2 l 0.5 nf 1 botc 0 viagb 100 grc 0} $xpdn $yn
# The floating source's strips are bare of metal1: full strips coupled fa to fb by 7.8 fF
device nfloat $nmos [dict merge $loop $inner {viasrc 0 viadrn 0}] $xnfloat $yn
device nclass $nmos [dict merge $loop $inner] $xnclass $yn
device nstack2 $nmos [dict merge $loop $inner] $xnstack2 $yn
device nstack1 $nmos [dict merge $loop {nf 3 botc 0 viagb 100}] $xnstack1 $yn
device nout $nmos [dict merge $loop {nf 20 botc 0 viagb 100}] 57.0 $yn

# Place the PMOS row, output device in its own well on vddo
device pdp $pmos {w 2 l 0.5 nf 1 topc 0 viagt 100} 2.6 $yp
# The floating source's strips are bare here too
device pfloat $pmos [dict merge $loop {nf 6 topc 0 viagt 100 viasrc 0 viadrn 0}] 7.305 $yp
device pclass $pmos [dict merge $loop {nf 6 topc 0 viagt 100}] 14.585 $yp
device pstack2 $pmos [dict merge $loop {nf 6 topc 0 viagt 100}] 21.865 $yp
device pstack1 $pmos [dict merge $loop {nf 6 topc 0 viagt 100}] 29.145 $yp
device pout $pmos [dict merge $loop {nf 40 topc 0 viagt 100}] 57.0 $yp

# Place the Miller capacitor arrays over field
set mim sky130_fd_pr__cap_mim_m3_1
device cmp $mim {w 18.5 l 18.5 nx 2 ny 2 bconnect 0} 22.0 21.1
device cmn $mim {w 18.5 l 18.5 nx 2 ny 2 bconnect 0} 67.12 21.1

# Strap the NMOS drains and sources
bus $xpdn 1 0.79 1 [expr {$yn + 0.24}] 0.35
tie $xpdn 1 0.79 0 [expr {$yn - 1.695}] [expr {$yn - 1.1}]
wire metal2 2.9 [expr {$yn - 0.11}] 3.6 [expr {$yn + 0.59}]
# The floating source's bare strips
bus $xnfloat 3 0.99 1 $ynbus_hi 0.9 1
bus $xnfloat 3 0.99 0 $ynbus_lo 0.9 1
foreach x [list $xnclass $xnstack2] {
    bus $x 3 0.99 1 $ynbus_hi 0.9
    bus $x 3 0.99 0 $ynbus_lo 0.9
}
bus $xnstack1 3 0.99 1 $ynbus_hi 0.9
tie $xnstack1 3 0.99 0 [expr {$yn - 3.695}] [expr {$yn - 3.1}]
bus 57.0 20 0.99 1 $ynbus_hi 0.9
bus 57.0 20 0.99 0 $ynbus_lo 0.9

# Strap the PMOS drains and sources
bus 2.6 1 0.79 1 [expr {$yp - 0.37}] 0.35
tie 2.6 1 0.79 0 [expr {$yp + 1.1}] [expr {$yp + 1.72}]
wire metal2 2.9 [expr {$yp - 0.72}] 3.6 [expr {$yp - 0.02}]
# The floating source's bare strips
bus 7.305 6 0.99 0 $ypbus_hi 0.9 1
bus 7.305 6 0.99 1 $ypbus_lo 0.9 1
bus 14.585 6 0.99 0 $ypbus_hi 0.9
bus 14.585 6 0.99 1 $ypbus_lo 0.9
bus 21.865 6 0.99 0 $ypbus_hi 0.9
bus 21.865 6 0.99 1 $ypbus_lo 0.9
bus 29.145 6 0.99 1 $ypbus_lo 0.9
tie 29.145 6 0.99 0 [expr {$yp + 3.1}] [expr {$yp + 3.72}]
bus 57.0 40 0.99 1 $ypbus_lo 0.9
tie 57.0 40 0.99 0 [expr {$yp + 3.1}] [expr {$yp + 3.72}]

# Join the gates
gatebar [expr {$xnfloat - 0.99}] [expr {$xnstack2 + 0.99}] $yngate 0.33
gatebar [expr {$xnstack1 - 0.99}] [expr {$xnstack1 + 0.99}] $yngate 0.33
gatebar 47.595 66.405 $yngate 0.33
gatebar 4.83 24.34 $ypgate 0.33
gatebar 26.67 31.62 $ypgate 0.33
gatebar 37.695 76.305 $ypgate 0.33

# Draw the channel tracks, ports on the left edge
track 0 7.2 $track(0)
track 13.2 20.4 $track(0)
track 0 15.9 $track(1)
track 0 48.0 $track(2)
track 0 38.0 $track(3)
track 0 22.8 $track(4)
track 0 6.2 $track(5)
track 21.0 28.1 $track(5)

# Connect the NMOS row to the tracks
stub 3.35 [expr {$yn + 0.24}] 0.15 $track(2)
stub [expr {$xnfloat + 0.99}] $ynbus_hi 0.6 $track(0)
stub $xnfloat $ynbus_lo 0.6 $track(5)
stub [expr {$xnclass + 0.99}] $ynbus_hi 0.6 $track(3)
stub [expr {$xnclass - 0.99}] $ynbus_lo 0.6 $track(2)
stub [expr {$xnstack2 + 0.99}] $ynbus_hi 0.6 $track(1)
stub [expr {$xnstack2 - 0.99}] $ynbus_lo 0.6 $track(0)
stub $xnstack1 $ynbus_hi 0.6 $track(0)
gatestub [expr {$xnfloat - 1.16}] $yngate $track(1)
gatestub [expr {$xnstack1 + 1.11}] $yngate $track(0)
gatestub 47.46 $yngate $track(2)

# Connect the PMOS row to the tracks
stub 3.35 [expr {$yp - 0.37}] 0.15 $track(3)
stub 6.81 $ypbus_hi 0.6 $track(0)
stub 5.82 $ypbus_lo 0.6 $track(5)
stub 12.11 $ypbus_hi 0.6 $track(3)
stub 13.10 $ypbus_lo 0.6 $track(2)
stub 21.37 $ypbus_hi 0.6 $track(5)
stub 22.36 $ypbus_lo 0.6 $track(4)
stub 27.66 $ypbus_lo 0.6 $track(5)
gatestub 4.66 $ypgate $track(4)
gatestub 26.56 $ypgate $track(5)
gatestub 37.56 $ypgate $track(3)

# Bring pd and pdb out to the left edge
wire metal1 0 [expr {$yn + 1.005}] [expr {$xpdn + 0.23}] [expr {$yn + 1.235}]
wire metal1 0 [expr {$yp - 1.255}] 2.83 [expr {$yp - 1.025}]

# Draw the supply rails over the rings
wire metal1 0 [expr {$yp + 3.72}] 33.3 73.0
wire metal1 1.6 [expr {$yp + 1.72}] 3.6 [expr {$yp + 3.8}]
wire metal1 36.5 [expr {$yp + 3.72}] 89.08 73.0
wire metal1 0 46.2 67.8 [expr {$yn - 3.695}]
wire metal1 1.6 [expr {$yn - 3.8}] 3.6 [expr {$yn - 1.695}]
wire metal2 46.4 44.0 89.08 46.0

# Drop the output NMOS sources to vsso
for {set j 1} {$j < 20} {incr j 3} {
    set x [expr {47.595 + 0.99 * $j}]
    wire via2 [expr {$x - 0.15}] [expr {$ynbus_lo - 0.6}] [expr {$x + 0.15}] [expr {$ynbus_lo + 0.6}]
    wire metal3 [expr {$x - 0.25}] 44.1 [expr {$x + 0.25}] [expr {$ynbus_lo + 0.7}]
    wire via2 [expr {$x - 0.15}] 44.3 [expr {$x + 0.15}] 45.7
}

# Join both output drains in one metal3 plate, and drop it to the capacitor plates
wire metal3 49.0 [expr {$yn + 4.4}] 84.5 [expr {$yp - 4.4}]
for {set j 2} {$j < 20} {incr j 3} {
    set x [expr {47.595 + 0.99 * $j}]
    wire via2 [expr {$x - 0.15}] [expr {$ynbus_hi - 0.6}] [expr {$x + 0.15}] [expr {$ynbus_hi + 0.6}]
    wire metal3 [expr {$x - 0.25}] [expr {$ynbus_hi - 0.7}] [expr {$x + 0.25}] [expr {$yn + 4.5}]
}
for {set j 12} {$j < 39} {incr j 3} {
    set x [expr {37.695 + 0.99 * $j}]
    wire via2 [expr {$x - 0.15}] [expr {$ypbus_lo - 0.6}] [expr {$x + 0.15}] [expr {$ypbus_lo + 0.6}]
    wire metal3 [expr {$x - 0.25}] [expr {$yp - 4.5}] [expr {$x + 0.25}] [expr {$ypbus_lo + 0.7}]
}
wire metal3 78.5 40.0 84.5 [expr {$yn + 4.5}]

# Join the bottom plates through the column gaps
# Metal3 stays out of the row gaps, where it would sit under the top-plate tabs.
foreach {x0 x1} {21.4 22.6 42.96 46.16 66.52 67.72} {
    wire metal3 $x0 1.6 $x1 40.6
}

# Join the top plates of each array and drop gp and gn to them in metal4
wire metal4 10.23 41.0 32.31 41.8
wire metal4 43.7 41.0 77.43 41.8
wire metal3 30.0 [expr {$track(3) - 0.3}] 31.5 [expr {$track(3) + 0.3}]
wire via2 30.1 [expr {$track(3) - 0.15}] 30.4 [expr {$track(3) + 0.15}]
wire via3 30.9 [expr {$track(3) - 0.2}] 31.3 [expr {$track(3) + 0.2}]
wire metal4 30.8 41.0 31.4 [expr {$track(3) + 0.3}]
wire metal3 43.2 [expr {$track(2) - 0.3}] 44.7 [expr {$track(2) + 0.3}]
wire via2 43.3 [expr {$track(2) - 0.15}] 43.6 [expr {$track(2) + 0.15}]
wire via3 43.8 [expr {$track(2) - 0.2}] 44.2 [expr {$track(2) + 0.2}]
wire metal4 43.7 41.0 44.3 [expr {$track(2) + 0.3}]

# Label the ports
pin vdd metal1 0 [expr {$yp + 3.72}] 1.0 73.0
pin vss metal1 0 46.2 1.0 [expr {$yn - 3.695}]
pin vddo metal1 88.08 [expr {$yp + 3.72}] 89.08 73.0
pin vsso metal2 88.08 44.0 89.08 46.0
pin fa metal2 0 [expr {$track(0) - 0.3}] 0.6 [expr {$track(0) + 0.3}]
pin fb metal2 0 [expr {$track(5) - 0.3}] 0.6 [expr {$track(5) + 0.3}]
pin gp metal2 0 [expr {$track(3) - 0.3}] 0.6 [expr {$track(3) + 0.3}]
pin gn metal2 0 [expr {$track(2) - 0.3}] 0.6 [expr {$track(2) + 0.3}]
pin iabp metal2 0 [expr {$track(4) - 0.3}] 0.6 [expr {$track(4) + 0.3}]
pin iabn metal2 0 [expr {$track(1) - 0.3}] 0.6 [expr {$track(1) + 0.3}]
pin pd metal1 0 [expr {$yn + 1.005}] 0.6 [expr {$yn + 1.235}]
pin pdb metal1 0 [expr {$yp - 1.255}] 0.6 [expr {$yp - 1.025}]
wire metal3 87.08 30.0 89.08 32.0
pin out metal3 88.08 30.0 89.08 32.0

# Write the GDS
gds write tyrafe_output.gds
quit -noprompt
