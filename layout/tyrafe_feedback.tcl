# tyrafe_feedback layout

load tyrafe_feedback -silent
units internal
snap internal

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Tie a vertical piece of guard ring li to metal1 at height y
proc ringtap {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.53}] [expr {$x + 0.145}] [expr {$y + 0.53}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.5}] [expr {$x + 0.085}] [expr {$y + 0.5}]
}

# Floorplan, in um from the lower left corner
set xstring 37.2
set ystring 46.2
set pitch 3.33
set xnmos 79.5
set xpmos 89.1
set ydecoder 51.0

# Routing columns
set xtapcol 75.2
set xinn 76.0
set xrange 82.5
set xrangeb 84.1
set xvdd 94.2
set xring 74.155

# Centre of bar k, 0 for the top dummy and 21 for the bottom dummy
proc xbar {k} {
    return [expr {$::xstring + ($k - 10.5) * $::pitch}]
}
set ybottom [expr {$ystring - 44.27}]
set ytop [expr {$ystring + 44.27}]

# Set the gate rows from the tap wires
# Each run leaves its joint over the resistor body, clear of the pads of other nets.
# tap4 starts three pitches further from the gates than tap1, so the gain-20 row sits three
# pitches above the tap1 run to give both wires one length.
set xjoint1 [expr {[xbar 20] + 1.065}]
set xjoint4 [expr {[xbar 17] + 1.065}]
set yvia1 [expr {$ybottom + 0.77}]
set yvia4 [expr {$ytop - 0.77}]
set yrun1 [expr {$ybottom + 1.52}]
set yrun4 [expr {$ytop - 1.52}]
set strap 0.85
set ygain20 [expr {$yrun1 + 3 * $pitch + $strap}]
set ygain5 [expr {$yrun4 - $strap}]
puts [format "tap wires: tap1 %.2f um, tap4 %.2f um" \
    [expr {$yrun1 - $yvia1 + $xtapcol - $xjoint1 + 3 * $pitch}] \
    [expr {$yvia4 - $yrun4 + $xtapcol - $xjoint4}]]

# Place the string, dummies at both ends, one bar per unit, ringed by a substrate tap
puts "placing the string"
device string res_high_po_2p85 {l 86.54 nx 22 guard 1} $xstring $ystring

# Join the units end to end, unit n in bar 21 - n, so that odd taps lie at the bottom
for {set k 1} {$k < 20} {incr k} {
    set y [expr {$k % 2 ? $ybottom : $ytop}]
    rect m1 [xbar $k] [expr {$y - 0.9}] [xbar [expr {$k + 1}]] [expr {$y + 0.9}]
}

# Short both ends of each dummy to the ring
foreach {x1 x2} [list [expr {[xbar 0] - 2.0}] [xbar 0] [xbar 21] [expr {[xbar 21] + 2.0}]] {
    foreach y [list $ybottom $ytop] {
        rect li $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
    }
}

# Place the gates at the vref end, gain 20 low, gain 5 high and the inverter between
# Contact only the middle 40% of each stripe and leave the stripes bare of metal1, because full
# stripes couple each tap to inn and the gates by more than 10 fF.
puts "placing the gates"
set stripes {diffcov 40 viadrn 0 viasrc 0}
set nmos [dict merge {w 6 l 0.55 nf 4} $stripes]
set pmos [dict merge {w 6 l 0.55 nf 8} $stripes]
device tap1n nfet_g5v0d10v5 $nmos $xnmos $ygain20
device tap1p pfet_g5v0d10v5 $pmos $xpmos $ygain20
device tap4n nfet_g5v0d10v5 $nmos $xnmos $ygain5
device tap4p pfet_g5v0d10v5 $pmos $xpmos $ygain5
device invn nfet_g5v0d10v5 {w 1.5 l 1.5 nf 1} $xnmos $ydecoder
device invp pfet_g5v0d10v5 {w 1.5 l 1.5 nf 1} $xpmos $ydecoder

# Run tap1 from its joint across the gain-20 row
puts "wiring"
via1 $xjoint1 $yvia1
vline m2 $xjoint1 [expr {$yvia1 - 0.18}] [expr {$yrun1 + 0.2}]
hline m2 [expr {$xjoint1 - 0.2}] [expr {$xtapcol + 0.2}] $yrun1
vline m2 $xtapcol [expr {$yrun1 - 0.2}] [expr {$ygain20 - $strap + 0.2}]
hline m2 [expr {$xtapcol - 0.2}] [expr {$xpmos + 3.56}] [expr {$ygain20 - $strap}]

# Run tap4 from its joint across the gain-5 row
via1 $xjoint4 $yvia4
vline m2 $xjoint4 [expr {$yrun4 - 0.2}] [expr {$yvia4 + 0.18}]
hline m2 [expr {$xjoint4 - 0.2}] [expr {$xpmos + 3.56}] $yrun4

# Strap the stripes, outer ones to the tap and inner ones to inn
foreach {y ytap yinn} [list $ygain20 -$strap $strap $ygain5 $strap -$strap] {
    foreach k {-2 0 2} {
        stripe [expr {$xnmos + 0.84 * $k}] [expr {$y + $ytap}]
    }
    foreach k {-4 -2 0 2 4} {
        stripe [expr {$xpmos + 0.84 * $k}] [expr {$y + $ytap}]
    }
    foreach k {-1 1} {
        stripe [expr {$xnmos + 0.84 * $k}] [expr {$y + $yinn}]
    }
    foreach k {-3 -1 1 3} {
        stripe [expr {$xpmos + 0.84 * $k}] [expr {$y + $yinn}]
    }
    hline m2 [expr {$xinn - 0.2}] [expr {$xpmos + 2.72}] [expr {$y + $yinn}]
}
vline m2 $xinn [expr {$ygain20 + $strap - 0.2}] [expr {$ygain5 - $strap + 0.2}]

# Run range and rangeb past every gate
set ylow [expr {$ygain20 - 3.6}]
set yhigh [expr {$ygain5 + 3.6}]
vline m3 $xrange $ylow $yhigh
vline m3 $xrangeb $ylow $yhigh

# Join one gate row to the line of its net, nfets on their top pads and pfets on their bottom pads
proc gate {device net} {
    lassign $::at($device) x y
    set xline [set ::x$net]
    if {[string index $device end] eq "n"} {
        set ypad [expr {$y + 3.275}]
        rect m1 [expr {$x - 1.515}] [expr {$y + 3.16}] [expr {$xline + 0.18}] [expr {$y + 3.39}]
    } else {
        set ypad [expr {$y - 3.32}]
        rect m1 [expr {$xline - 0.18}] [expr {$y - 3.435}] [expr {$x + 3.195}] [expr {$y - 3.205}]
    }
    via1 $xline $ypad
    via2 $xline $ypad
}

# Gate the transmission gates
gate tap1n range
gate tap1p rangeb
gate tap4n rangeb
gate tap4p range

# Wire the inverter, range to both gates and rangeb from both drains
rect m1 [expr {$xnmos - 0.73}] [expr {$ydecoder + 0.91}] [expr {$xpmos + 0.73}] [expr {$ydecoder + 1.185}]
via1 $xrange [expr {$ydecoder + 1.05}]
via2 $xrange [expr {$ydecoder + 1.05}]
via1 [expr {$xnmos - 0.895}] $ydecoder
via1 [expr {$xpmos - 0.895}] $ydecoder
hline m2 [expr {$xnmos - 1.025}] [expr {$xpmos - 0.765}] $ydecoder
via2 $xrangeb $ydecoder

# Tie the inverter sources to their rings
hline m1 [expr {$xnmos + 0.78}] [expr {$xnmos + 1.71}] $ydecoder 0.3
ringtap [expr {$xnmos + 1.565}] $ydecoder
hline m1 [expr {$xpmos + 0.78}] [expr {$xpmos + 1.71}] $ydecoder 0.3
ringtap [expr {$xpmos + 1.565}] $ydecoder

# Tie the nfet rings to the string ring on vss
foreach {y xside} [list $ygain20 2.35 $ydecoder 1.565 $ygain5 2.35] {
    ringtap $xring $y
    ringtap [expr {$xnmos - $xside}] $y
    hline m1 $xring [expr {$xnmos - $xside}] $y 0.3
}

# Tie the pfet rings to vdd
vline m1 $xvdd $ygain20 $ygain5
foreach {y xside} [list $ygain20 4.03 $ydecoder 1.565 $ygain5 4.03] {
    ringtap [expr {$xpmos + $xside}] $y
    hline m1 [expr {$xpmos + $xside}] $xvdd $y 0.3
}

# Bring out and vref up across the ring
vline m1 [xbar 1] $ytop 93.0 0.6
vline m1 [xbar 20] $ytop 93.0 0.6

# Label the ports in schematic order
pin vdd m1 1 [expr {$xvdd - 0.2}] [expr {$ydecoder - 1.0}] [expr {$xvdd + 0.2}] [expr {$ydecoder + 1.0}]
pin vss m1 2 [expr {$xring - 0.145}] [expr {$ydecoder - 0.5}] [expr {$xring + 0.145}] [expr {$ydecoder + 0.5}]
pin out m1 3 [expr {[xbar 1] - 0.3}] 92.6 [expr {[xbar 1] + 0.3}] 93.0
pin vref m1 4 [expr {[xbar 20] - 0.3}] 92.6 [expr {[xbar 20] + 0.3}] 93.0
pin inn m2 5 [expr {$xinn - 0.2}] [expr {$ydecoder - 1.0}] [expr {$xinn + 0.2}] [expr {$ydecoder + 1.0}]
pin range m3 6 [expr {$xrange - 0.2}] [expr {$yhigh - 1.0}] [expr {$xrange + 0.2}] $yhigh

# Name the inner nets
tag tap1 m2 [expr {$xtapcol - 0.2}] 5.0 [expr {$xtapcol + 0.2}] 6.0
tag tap4 m2 70.0 [expr {$yrun4 - 0.2}] 71.0 [expr {$yrun4 + 0.2}]
tag rangeb m3 [expr {$xrangeb - 0.2}] [expr {$yhigh - 1.0}] [expr {$xrangeb + 0.2}] $yhigh

# Write the GDS
select top cell
puts "tyrafe_feedback bbox [box values]"
gds write tyrafe_feedback.gds
quit -noprompt
