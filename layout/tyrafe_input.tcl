# tyrafe_input layout

load tyrafe_input -silent
units internal
snap internal

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place one 5 V MOSFET (nfet or pfet) without its own guard ring: the block's tap bars ring them
proc mos {name kind params x y} {
    device $name ${kind}_g5v0d10v5 [dict merge {guard 0} $params] $x $y
}

# Paint a substrate or well tap bar strapped up to metal1
proc tapbar {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff mvpsd
        set cont mvpsc
    } else {
        set diff mvnsd
        set cont mvnsc
    }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set mid [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.12}] [expr {$mid - 0.17}] [expr {$x2 - 0.12}] [expr {$mid + 0.17}]
        rect $cont [expr {$x1 + 0.8}] [expr {$mid - 0.085}] [expr {$x2 - 0.8}] [expr {$mid + 0.085}]
        rect mcon [expr {$x1 + 0.8}] [expr {$mid - 0.085}] [expr {$x2 - 0.8}] [expr {$mid + 0.085}]
    } else {
        set mid [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$mid - 0.17}] [expr {$y1 + 0.12}] [expr {$mid + 0.17}] [expr {$y2 - 0.12}]
        rect $cont [expr {$mid - 0.085}] [expr {$y1 + 0.8}] [expr {$mid + 0.085}] [expr {$y2 - 0.8}]
        rect mcon [expr {$mid - 0.085}] [expr {$y1 + 0.8}] [expr {$mid + 0.085}] [expr {$y2 - 0.8}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

# Contact a pair of three-finger cascodes centred on x, one a row: sources
# (strips 0 and 2) on the row's centre line, drains (strips 1 and 3) dy outside it
proc cascode_vias {x ytop ybottom dy} {
    foreach k {0 1 2 3} {
        set xs [expr {$x - 4.935 + 3.29 * $k}]
        set d [expr {$k % 2 ? $dy : 0.0}]
        via1 $xs [expr {$ytop + $d}]
        via1 $xs [expr {$ybottom - $d}]
    }
}

# Floorplan, in um from the lower left corner
set right 75.0
set xmirror 30.3
set ymirror_bottom 5.0
set ymirror_top 12.4
set dm 1.0
set xncas 67.1
set xpair 15.9
set ypair_bottom 21.2
set ypair_top 27.1
set xtail 49.0
set ytail 24.15
set xfold 24.7
set yfold_bottom 37.0
set yfold_top 43.3
set xpcas 52.2

# Routing columns
set xinp 0.2
set xtailcol 29.5
set xfoldr 30.5
set xfoldl 31.5
set xmirrcol 58.0
set xmirlcol 59.0
set xfbcol 60.3

# Place the summing mirror, two rows of 16 fingers, with gate contacts only
# on the strapped side between the rows and bare source and drain stripes,
# contacted to metal1 only under their vias: far-side gate contacts added
# 7 fF to fb, and full metal1 stripes beside each gate another 20 fF
set mirror {w 6 l 3 nf 16 diffcov 40 viadrn 0 viasrc 0}
mos mirror_top nfet [dict merge $mirror {topc 0}] $xmirror $ymirror_top
mos mirror_bottom nfet [dict merge $mirror {botc 0}] $xmirror $ymirror_bottom

# Place the NMOS cascodes beside the mirror
set ncas {w 5 l 3 nf 3}
mos ncasl nfet $ncas $xncas $ymirror_top
mos ncasr nfet $ncas $xncas $ymirror_bottom

# Place the input pair, ABBA over BAAB, with a dummy at each row end
set unit {w 4.6 l 3.5 nf 1}
mos pair_top nfet {w 4.6 l 3.5 nf 4} $xpair $ypair_top
mos pair_bottom nfet {w 4.6 l 3.5 nf 4} $xpair $ypair_bottom
mos dummy1 nfet $unit [expr {$xpair - 10.075}] $ypair_top
mos dummy2 nfet $unit [expr {$xpair + 10.075}] $ypair_top
mos dummy3 nfet $unit [expr {$xpair - 10.075}] $ypair_bottom
mos dummy4 nfet $unit [expr {$xpair + 10.075}] $ypair_bottom

# Place the tail beside the pair
mos tail nfet {w 2.5 l 5 nf 6} $xtail $ytail

# Place the fold sources, two interdigitated rows of five fingers
set fold {w 4 l 8 nf 5}
mos fold_top pfet $fold $xfold $yfold_top
mos fold_bottom pfet $fold $xfold $yfold_bottom

# Place the PMOS cascodes beside the fold sources
set pcas {w 5 l 3 nf 3}
mos pcasl pfet $pcas $xpcas $yfold_top
mos pcasr pfet $pcas $xpcas $yfold_bottom

# Ring the NMOS devices with substrate taps
tapbar p 2.0 0.0 74.1 0.6
tapbar p 2.0 16.8 74.1 17.4
tapbar p 2.0 30.9 74.1 31.5
tapbar p 2.0 0.0 2.6 31.5
tapbar p 73.5 0.0 74.1 31.5

# Draw the n-well of the PMOS devices with its vdd ring
rect nwell 1.5 32.6 59.4 47.9
tapbar n 2.0 33.1 58.9 33.7
tapbar n 2.0 46.8 58.9 47.4
tapbar n 2.0 33.1 2.6 47.4
tapbar n 58.3 33.1 58.9 47.4

# Strap every gate on the pads between the rows
rect m1 [expr {$xmirror - 26.155}] [expr {$ymirror_bottom + 3.16}] \
    [expr {$xfbcol + 0.2}] [expr {$ymirror_top - 3.16}]

# Join sources and drains, ABBAABBA over BAABBAAB
set top_pattern {l r r l l r r l}
set bottom_pattern {r l l r r l l r}
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$xmirror - 26.32 + 3.29 * $k}]
    if {$k % 2 == 0} {
        stripe $x [expr {$ymirror_top + $dm}]
        stripe $x [expr {$ymirror_bottom - $dm}]
        continue
    }
    set drain [expr {($k - 1) / 2}]
    if {[lindex $top_pattern $drain] eq "l"} {
        stripe $x $ymirror_top
    } else {
        stripe $x [expr {$ymirror_top - $dm}]
    }
    if {[lindex $bottom_pattern $drain] eq "r"} {
        stripe $x $ymirror_bottom
    } else {
        stripe $x [expr {$ymirror_bottom + $dm}]
    }
}
set mirror_end [expr {$xmirror + 26.52}]
hline m2 2.0 $mirror_end [expr {$ymirror_top + $dm}]
hline m2 2.0 $mirror_end [expr {$ymirror_bottom - $dm}]
via1 2.3 [expr {$ymirror_top + $dm}]
via1 2.3 [expr {$ymirror_bottom - $dm}]

# Run mirl and mirr into the cascode sources, crossing rows in metal3
set xncas_source [expr {$xncas + 1.645}]
hline m2 [expr {$xmirror - 23.2}] [expr {$xncas_source + 0.2}] $ymirror_top
hline m2 [expr {$xmirror - 23.2}] [expr {$xncas_source + 0.2}] $ymirror_bottom
hline m2 [expr {$xmirror - 23.2}] [expr {$xmirlcol + 0.2}] [expr {$ymirror_top - $dm}]
hline m2 [expr {$xmirror - 23.2}] [expr {$xmirlcol + 0.2}] [expr {$ymirror_bottom + $dm}]
vline m3 $xmirrcol [expr {$ymirror_bottom - 0.2}] [expr {$ymirror_top - $dm + 0.2}]
vline m3 $xmirlcol [expr {$ymirror_bottom + $dm - 0.2}] [expr {$ymirror_top + 0.2}]
via2 $xmirrcol $ymirror_bottom
via2 $xmirrcol [expr {$ymirror_top - $dm}]
via2 $xmirlcol $ymirror_top
via2 $xmirlcol [expr {$ymirror_bottom + $dm}]
cascode_vias $xncas $ymirror_top $ymirror_bottom 1.6

# Take fb and gn out to the right edge
hline m2 [expr {$xfbcol - 0.2}] $right [expr {$ymirror_top + 1.6}]
hline m2 [expr {$xncas - 1.845}] $right [expr {$ymirror_bottom - 1.6}]

# Tie fb to the mirror gates
set ymirror_gate [expr {($ymirror_bottom + $ymirror_top) / 2.0}]
vline m3 $xfbcol [expr {$ymirror_gate - 0.2}] [expr {$ymirror_top + 1.8}]
via2 $xfbcol [expr {$ymirror_top + 1.6}]
via2 $xfbcol $ymirror_gate
via1 $xfbcol $ymirror_gate

# Strap both cascode gates and take ncas out to the right edge
rect m1 [expr {$xncas - 4.77}] [expr {$ymirror_bottom + 2.66}] \
    [expr {$xncas + 4.77}] [expr {$ymirror_top - 2.66}]
via1 [expr {$xncas + 4.5}] $ymirror_gate
hline m2 [expr {$xncas + 4.3}] $right $ymirror_gate

# Short each dummy column to vss
rect m1 2.0 17.0 [expr {$xpair - 8.065}] [expr {$ypair_top + 2.69}]
rect m1 [expr {$xpair + 8.065}] 17.0 [expr {$xpair + 12.085}] [expr {$ypair_top + 2.69}]

# Join the pair drains and sources, lines mirrored about the channel
set top_nets {foldr tail foldl tail foldr}
set bottom_nets {foldl tail foldr tail foldl}
set offset {foldr 1.4 tail 0.0 foldl -1.4}
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$xpair - 7.58 + 3.79 * $k}]
    via1 $x [expr {$ypair_top + [dict get $offset [lindex $top_nets $k]]}]
    via1 $x [expr {$ypair_bottom + [dict get $offset [lindex $bottom_nets $k]]}]
}
foreach y [list $ypair_top $ypair_bottom] {
    hline m2 [expr {$xpair - 7.78}] [expr {$xtailcol + 0.2}] $y
    hline m2 [expr {$xpair - 7.78}] [expr {$xfoldr + 0.2}] [expr {$y + 1.4}]
    hline m2 [expr {$xpair - 7.78}] [expr {$xfoldl + 0.2}] [expr {$y - 1.4}]
}

# Gather inn between the rows and inp outside them
set ychannel_bottom [expr {$ypair_bottom + 2.575}]
set ychannel_top [expr {$ypair_top - 2.575}]
set yinp_top [expr {$ypair_top + 2.575}]
set yinp_bottom [expr {$ypair_bottom - 2.575}]
foreach dx {-5.685 5.685} {
    via1 [expr {$xpair + $dx}] $yinp_top
    via1 [expr {$xpair + $dx}] $ychannel_bottom
}
foreach dx {-1.895 1.895} {
    via1 [expr {$xpair + $dx}] $ychannel_top
    via1 [expr {$xpair + $dx}] $yinp_bottom
}
set xgate_end [expr {$xpair + 5.885}]
rect m2 0.0 [expr {$ychannel_bottom - 0.18}] $xgate_end [expr {$ychannel_top + 0.18}]
hline m2 0.0 $xgate_end $yinp_top
hline m2 0.0 $xgate_end $yinp_bottom
vline m3 $xinp [expr {$yinp_bottom - 0.2}] [expr {$yinp_top + 0.2}]
via2 $xinp $yinp_top
via2 $xinp $yinp_bottom

# Join the tail drains to both pair rows
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {$xtail - 15.87 + 5.29 * $k}]
    if {$k % 2 == 0} {
        via1 $x [expr {$ytail - 0.6}]
    } else {
        via1 $x [expr {$ytail + 0.6}]
    }
}
hline m2 [expr {$xtailcol - 0.2}] [expr {$xtail + 10.78}] [expr {$ytail + 0.6}]
hline m2 [expr {$xtail - 16.07}] 74.1 [expr {$ytail - 0.6}]
via1 73.8 [expr {$ytail - 0.6}]
vline m3 $xtailcol [expr {$ypair_bottom - 0.2}] [expr {$ypair_top + 0.2}]
via2 $xtailcol $ypair_bottom
via2 $xtailcol $ypair_top
via2 $xtailcol [expr {$ytail + 0.6}]

# Strap the tail gates and take ntail out to the right edge
set ytail_gate [expr {$ytail + 1.525}]
rect m1 [expr {$xtail - 15.705}] [expr {$ytail + 1.41}] [expr {$xtail + 15.705}] [expr {$ytail + 1.64}]
via1 [expr {$xtail + 15.4}] $ytail_gate
hline m2 [expr {$xtail + 15.2}] $right $ytail_gate

# Strap every gate on the pads between the rows and take pfold to the left edge
set yfold_gate [expr {($yfold_bottom + $yfold_top) / 2.0}]
rect m1 [expr {$xfold - 20.56}] [expr {$yfold_bottom + 2.205}] \
    [expr {$xfold + 20.56}] [expr {$yfold_top - 2.205}]
via1 [expr {$xfold - 20.2}] $yfold_gate
hline m2 0.0 [expr {$xfold - 20.0}] $yfold_gate

# Join drains ABBAA over BAABB and sources to the vdd ring
set top_nets {foldl vdd foldr vdd foldl vdd}
set bottom_nets {foldr vdd foldl vdd foldr vdd}
set offset_top {vdd 1.3 foldl 0.0 foldr -1.3}
set offset_bottom {foldl 1.3 foldr 0.0 vdd -1.3}
for {set k 0} {$k <= 5} {incr k} {
    set x [expr {$xfold - 20.725 + 8.29 * $k}]
    via1 $x [expr {$yfold_top + [dict get $offset_top [lindex $top_nets $k]]}]
    via1 $x [expr {$yfold_bottom + [dict get $offset_bottom [lindex $bottom_nets $k]]}]
}
set fold_end [expr {$xfold + 20.925}]
hline m2 2.0 $fold_end [expr {$yfold_top + 1.3}]
hline m2 2.0 $fold_end [expr {$yfold_bottom - 1.3}]
via1 2.3 [expr {$yfold_top + 1.3}]
via1 2.3 [expr {$yfold_bottom - 1.3}]
set xpcas_source [expr {$xpcas + 1.645}]
hline m2 [expr {$xfold - 20.925}] [expr {$xpcas_source + 0.2}] $yfold_top
hline m2 [expr {$xfold - 20.925}] [expr {$xpcas_source + 0.2}] $yfold_bottom
hline m2 [expr {$xfold - 4.345}] [expr {$xfoldr + 0.2}] [expr {$yfold_top - 1.3}]
hline m2 [expr {$xfold - 4.345}] [expr {$xfoldl + 0.2}] [expr {$yfold_bottom + 1.3}]

# Bring foldr and foldl up from the pair in metal3
foreach x [list $xfoldr $xfoldl] {
    vline m3 $x [expr {$ypair_bottom - 1.6}] [expr {$yfold_top + 0.2}]
}
foreach y [list [expr {$ypair_bottom + 1.4}] [expr {$ypair_top + 1.4}] \
    $yfold_bottom [expr {$yfold_top - 1.3}]] {
    via2 $xfoldr $y
}
foreach y [list [expr {$ypair_bottom - 1.4}] [expr {$ypair_top - 1.4}] \
    [expr {$yfold_bottom + 1.3}] $yfold_top] {
    via2 $xfoldl $y
}

# Join the cascode sources to the fold nodes and take fa and gp to the right edge
cascode_vias $xpcas $yfold_top $yfold_bottom 1.3
hline m2 [expr {$xpcas - 1.845}] $right [expr {$yfold_top + 1.3}]
hline m2 [expr {$xpcas - 1.845}] $right [expr {$yfold_bottom - 1.3}]

# Strap both cascode gates and take pcas out to the right edge
rect m1 [expr {$xpcas - 4.77}] [expr {$yfold_bottom + 2.705}] \
    [expr {$xpcas + 4.77}] [expr {$yfold_top - 2.705}]
via1 [expr {$xpcas + 4.5}] $yfold_gate
hline m2 [expr {$xpcas + 4.3}] $right $yfold_gate

# Label the ports in schematic order
pin vdd m1 1 20.0 46.8 21.0 47.4
pin vss m1 2 20.0 0.0 21.0 0.6
pin inp m3 3 0.0 [expr {$yinp_top - 0.2}] 0.4 [expr {$yinp_top + 0.2}]
pin inn m2 4 0.5 [expr {$ychannel_bottom - 0.18}] 1.0 [expr {$ychannel_top + 0.18}]
pin ntail m2 5 [expr {$right - 0.5}] [expr {$ytail_gate - 0.2}] $right [expr {$ytail_gate + 0.2}]
pin ncas m2 6 [expr {$right - 0.5}] [expr {$ymirror_gate - 0.2}] $right [expr {$ymirror_gate + 0.2}]
pin pfold m2 7 0.0 [expr {$yfold_gate - 0.2}] 0.5 [expr {$yfold_gate + 0.2}]
pin pcas m2 8 [expr {$right - 0.5}] [expr {$yfold_gate - 0.2}] $right [expr {$yfold_gate + 0.2}]
pin fa m2 9 [expr {$right - 0.5}] [expr {$yfold_top + 1.1}] $right [expr {$yfold_top + 1.5}]
pin fb m2 10 [expr {$right - 0.5}] [expr {$ymirror_top + 1.4}] $right [expr {$ymirror_top + 1.8}]
pin gp m2 11 [expr {$right - 0.5}] [expr {$yfold_bottom - 1.5}] $right [expr {$yfold_bottom - 1.1}]
pin gn m2 12 [expr {$right - 0.5}] [expr {$ymirror_bottom - 1.8}] $right [expr {$ymirror_bottom - 1.4}]

# Name the inner nets
tag tail m3 [expr {$xtailcol - 0.2}] $ytail [expr {$xtailcol + 0.2}] [expr {$ytail + 0.3}]
tag foldl m3 [expr {$xfoldl - 0.2}] 33.0 [expr {$xfoldl + 0.2}] 33.5
tag foldr m3 [expr {$xfoldr - 0.2}] 33.0 [expr {$xfoldr + 0.2}] 33.5
tag mirl m3 [expr {$xmirlcol - 0.2}] 9.0 [expr {$xmirlcol + 0.2}] 9.5
tag mirr m3 [expr {$xmirrcol - 0.2}] 8.0 [expr {$xmirrcol + 0.2}] 8.5

# Write the GDS
select top cell
puts "tyrafe_input bbox [box values]"
gds write tyrafe_input.gds
quit -noprompt
