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

# Contact the strips of a switch centred on x at pitch, one height per net
proc switch_vias {x pitch nets heights y} {
    set first [expr {$x - $pitch * ([llength $nets] - 1) / 2.0}]
    set k 0
    foreach net $nets {
        via1 [expr {$first + $pitch * $k}] [expr {$y + [dict get $heights $net]}]
        incr k
    }
}

# Raise each gate pad of a switch on metal1 to its chop or chopb line
proc switch_gates {x pitch gates ypad lines} {
    set first [expr {$x - $pitch * ([llength $gates] - 1) / 2.0}]
    set k 0
    foreach gate $gates {
        set xg [expr {$first + $pitch * $k}]
        set yline [dict get $lines $gate]
        vline m1 $xg $ypad [expr {$yline + 0.13}] 0.26
        via1 $xg $yline
        incr k
    }
}

# Floorplan, in um from the lower left corner
set right 76.0
set xmirror 30.3
set ymirror 7.655
set xncas 67.8
set yncas_top 12.4
set yncas_bottom 5.0
set xch3 60.6
set xpair 15.9
set ypair_bottom 21.2
set ypair_top 27.1
set xtail 49.0
set ytail 24.15
set ych1 35.6
set xinverter_n 35.0
set xinverter_p 38.4
set xfold 24.7
set yfold_bottom 44.5
set yfold_top 50.8
set xch2 47.5
set xpcas 55.2

# Routing columns and lines
set xgatea 0.2
set xgateb 0.95
set xtailcol 29.5
set xfoldr 30.5
set xfoldl 31.5
set xmirlcol 57.9
set xmirrcol 58.9
set ychop 39.5
set ychopb 40.1

# Place the summing mirror, one row of 16 fingers of 12 um, with gate contacts
# only on the strapped top side and bare source and drain stripes, contacted
# to metal1 only under their vias: far-side gate contacts and full metal1
# stripes read as wiring on fb
mos mirror nfet {w 12 l 3 nf 16 diffcov 40 viadrn 0 viasrc 0 botc 0} $xmirror $ymirror

# Place the mirror chopper beside the mirror, its gn row the mirror image of its fb row
set ch3 {w 2 l 0.5 nf 2}
mos ch3_top nfet $ch3 $xch3 $yncas_top
mos ch3_bottom nfet $ch3 $xch3 $yncas_bottom

# Place the NMOS cascodes beside the chopper
set ncas {w 5 l 3 nf 3}
mos ncasl nfet $ncas $xncas $yncas_top
mos ncasr nfet $ncas $xncas $yncas_bottom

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

# Place the input chopper above the pair, its inn half the mirror image of its inp half
# about the pair's centre line
set ch1n {w 6 l 0.55 nf 2}
set ch1p {w 6 l 0.55 nf 4}
mos ch1_inp_n nfet $ch1n [expr {$xpair - 1.6}] $ych1
mos ch1_inn_n nfet $ch1n [expr {$xpair + 1.6}] $ych1
mos ch1_inp_p pfet $ch1p [expr {$xpair - 5.5}] $ych1
mos ch1_inn_p pfet $ch1p [expr {$xpair + 5.5}] $ych1

# Place the chop inverter on the far side of the pair's columns
set inverter {w 1.5 l 1.5 nf 1}
mos inverter_n nfet $inverter $xinverter_n $ych1
mos inverter_p pfet $inverter $xinverter_p $ych1

# Place the fold sources, two interdigitated rows of five fingers
set fold {w 4 l 8 nf 5}
mos fold_top pfet $fold $xfold $yfold_top
mos fold_bottom pfet $fold $xfold $yfold_bottom

# Place the cascode chopper between the fold sources and the cascodes, its gp row the
# mirror image of its fa row
set ch2 {w 4 l 0.5 nf 2}
mos ch2_top pfet $ch2 $xch2 $yfold_top
mos ch2_bottom pfet $ch2 $xch2 $yfold_bottom

# Place the PMOS cascodes beside the cascode chopper
set pcas {w 5 l 3 nf 3}
mos pcasl pfet $pcas $xpcas $yfold_top
mos pcasr pfet $pcas $xpcas $yfold_bottom

# Ring the NMOS devices with substrate taps
set xring [expr {$right - 1.4}]
tapbar p 2.0 0.0 [expr {$xring + 0.6}] 0.6
tapbar p 2.0 16.8 [expr {$xring + 0.6}] 17.4
tapbar p 2.0 30.9 [expr {$xring + 0.6}] 31.5
tapbar p 2.0 0.0 2.6 31.5
tapbar p $xring 0.0 [expr {$xring + 0.6}] 31.5

# Draw the n-well of the PMOS devices with its vdd ring, reaching down around the
# chopper and inverter PMOS
set xwell [expr {$xpcas + 7.2}]
set ywell [expr {$ych1 + 4.5}]
set ytop [expr {$yfold_top + 4.6}]
rect nwell 1.5 $ywell $xwell $ytop
foreach x [list [expr {$xpair - 5.5}] [expr {$xpair + 5.5}]] {
    rect nwell [expr {$x - 2.3}] [expr {$ych1 - 3.6}] [expr {$x + 2.3}] $ywell
}
rect nwell [expr {$xinverter_p - 1.5}] [expr {$ych1 - 3.6}] [expr {$xinverter_p + 1.5}] $ywell
tapbar n 2.0 [expr {$ywell + 0.5}] [expr {$xwell - 0.5}] [expr {$ywell + 1.1}]
tapbar n 2.0 [expr {$ytop - 1.1}] [expr {$xwell - 0.5}] [expr {$ytop - 0.5}]
tapbar n 2.0 [expr {$ywell + 0.5}] 2.6 [expr {$ytop - 0.5}]
tapbar n [expr {$xwell - 1.1}] [expr {$ywell + 0.5}] [expr {$xwell - 0.5}] [expr {$ytop - 0.5}]

# Strap every mirror gate on its top pads and run fb out to the right edge
set ymirror_gate [expr {$ymirror + 6.12}]
set mirror_end [expr {$xmirror + 26.9}]
rect m1 [expr {$xmirror - 26.155}] [expr {$ymirror_gate - 0.115}] $mirror_end [expr {$ymirror_gate + 0.115}]
via1 [expr {$mirror_end - 0.2}] $ymirror_gate
set yfb [expr {$yncas_top + 1.6}]
hline m2 [expr {$mirror_end - 0.4}] $right $yfb

# Join sources and drains, ABBAABBA along the row
set ymirror_diff [expr {$ymirror - 0.155}]
set ymirror_vss [expr {$ymirror_diff + 1.0}]
set ymirl $ymirror_diff
set ymirr [expr {$ymirror_diff - 1.0}]
set pattern {l r r l l r r l}
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$xmirror - 26.32 + 3.29 * $k}]
    if {$k % 2 == 0} {
        stripe $x $ymirror_vss
    } elseif {[lindex $pattern [expr {($k - 1) / 2}]] eq "l"} {
        stripe $x $ymirl
    } else {
        stripe $x $ymirr
    }
}
hline m2 2.0 [expr {$xmirror + 26.52}] $ymirror_vss
via1 2.3 $ymirror_vss
hline m2 [expr {$xmirror - 26.52}] [expr {$xmirlcol + 0.2}] $ymirl
hline m2 [expr {$xmirror - 26.52}] [expr {$xmirrcol + 0.2}] $ymirr

# Run mirl up and mirr down in metal3, then past the mirror chopper into the cascode sources
vline m3 $xmirlcol [expr {$ymirl - 0.2}] [expr {$yncas_top + 0.2}]
vline m3 $xmirrcol [expr {$yncas_bottom - 0.2}] [expr {$ymirr + 0.2}]
via2 $xmirlcol $ymirl
via2 $xmirlcol $yncas_top
via2 $xmirrcol $ymirr
via2 $xmirrcol $yncas_bottom
set xncas_source [expr {$xncas + 1.645}]
hline m2 [expr {$xmirlcol - 0.2}] [expr {$xncas_source + 0.2}] $yncas_top
hline m2 [expr {$xmirrcol - 0.2}] [expr {$xncas_source + 0.2}] $yncas_bottom

# Join the mirror chopper, ndrainl fb ndrainr over ndrainr gn ndrainl, to the cascode drains
# The cascode drains are contacted 0.6 um off the row's centre, which leaves the track above the
# top row to fb.
set xch3_left [expr {$xch3 - 0.79}]
set xch3_right [expr {$xch3 + 0.79}]
switch_vias $xch3 0.79 {ndrainl fb ndrainr} {ndrainl 0.6 fb -0.6 ndrainr -0.6} $yncas_top
switch_vias $xch3 0.79 {ndrainr gn ndrainl} {ndrainr -0.6 gn 0.6 ndrainl 0.6} $yncas_bottom
cascode_vias $xncas $yncas_top $yncas_bottom 0.6
set xncas_drain [expr {$xncas + 4.935}]
hline m2 [expr {$xch3_left - 0.2}] [expr {$xncas_drain + 0.2}] [expr {$yncas_top + 0.6}]
hline m2 [expr {$xch3_left - 0.2}] [expr {$xncas_drain + 0.2}] [expr {$yncas_bottom - 0.6}]

# Cross ndrainl and ndrainr between the rows in metal3, right of the chopper
set xndrainr [expr {$xch3 + 1.5}]
set xndrainl [expr {$xch3 + 2.2}]
hline m2 [expr {$xch3_right - 0.2}] [expr {$xndrainr + 0.2}] [expr {$yncas_top - 0.6}]
hline m2 [expr {$xch3_right - 0.2}] [expr {$xndrainl + 0.2}] [expr {$yncas_bottom + 0.6}]
vline m3 $xndrainr [expr {$yncas_bottom - 0.8}] [expr {$yncas_top - 0.4}]
vline m3 $xndrainl [expr {$yncas_bottom + 0.4}] [expr {$yncas_top + 0.8}]
via2 $xndrainr [expr {$yncas_top - 0.6}]
via2 $xndrainr [expr {$yncas_bottom - 0.6}]
via2 $xndrainl [expr {$yncas_bottom + 0.6}]
via2 $xndrainl [expr {$yncas_top + 0.6}]

# Tie the fb strip to the mirror gate strap
vline m2 [expr {$mirror_end - 0.2}] [expr {$yncas_top - 0.8}] $yfb
hline m2 [expr {$mirror_end - 0.4}] [expr {$xch3 + 0.2}] [expr {$yncas_top - 0.6}]

# Strap the mirror chopper gates between its rows, chopb on the left and chop on the right
set ych3_gate [expr {($yncas_top + $yncas_bottom) / 2.0}]
foreach dx {-0.395 0.395} {
    set x [expr {$xch3 + $dx}]
    vline m1 $x [expr {$yncas_bottom + 1.275}] [expr {$yncas_top - 1.275}] 0.3
    via1 $x [expr {$ych3_gate - 0.4}]
    vline m2 $x [expr {$ych3_gate - 0.6}] [expr {$ych3_gate + 0.5}] 0.28
    via2 $x [expr {$ych3_gate + 0.3}]
}
set xch3_chopb [expr {$xch3 - 0.395}]
set xch3_chop [expr {$xch3 + 0.395}]
vline m3 $xch3_chopb [expr {$ych3_gate + 0.1}] [expr {$ychopb + 0.2}]
vline m3 $xch3_chop [expr {$ych3_gate + 0.1}] [expr {$ychop + 0.2}]
via2 $xch3_chopb $ychopb
via2 $xch3_chop $ychop

# Drop gn under the bottom row in metal3 and take it out to the right edge
set ygn_via [expr {$yncas_bottom + 1.35}]
set ygn [expr {$yncas_bottom - 1.6}]
vline m2 $xch3 [expr {$yncas_bottom + 0.42}] [expr {$ygn_via + 0.19}] 0.28
via2 $xch3 $ygn_via
vline m3 $xch3 [expr {$ygn - 0.2}] [expr {$ygn_via + 0.2}]
via2 $xch3 $ygn
hline m2 [expr {$xch3 - 0.2}] $right $ygn

# Strap both cascode gates and take ncas out to the right edge
rect m1 [expr {$xncas - 4.77}] [expr {$yncas_bottom + 2.66}] \
    [expr {$xncas + 4.77}] [expr {$yncas_top - 2.66}]
via1 [expr {$xncas + 4.5}] $ych3_gate
hline m2 [expr {$xncas + 4.3}] $right $ych3_gate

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

# Gather gateb between the rows and gatea outside them
set ychannel_bottom [expr {$ypair_bottom + 2.575}]
set ychannel_top [expr {$ypair_top - 2.575}]
set ygatea_top [expr {$ypair_top + 2.575}]
set ygatea_bottom [expr {$ypair_bottom - 2.575}]
foreach dx {-5.685 5.685} {
    via1 [expr {$xpair + $dx}] $ygatea_top
    via1 [expr {$xpair + $dx}] $ychannel_bottom
}
foreach dx {-1.895 1.895} {
    via1 [expr {$xpair + $dx}] $ychannel_top
    via1 [expr {$xpair + $dx}] $ygatea_bottom
}
set xgate_end [expr {$xpair + 5.885}]
rect m2 0.0 [expr {$ychannel_bottom - 0.18}] $xgate_end [expr {$ychannel_top + 0.18}]
hline m2 0.0 $xgate_end $ygatea_top
hline m2 0.0 $xgate_end $ygatea_bottom

# Join the input chopper's strips, gatea inp gateb with gatea inn gateb on the NMOS,
# gateb inp gatea inp gateb with gatea inn gateb inn gatea on the PMOS
set ch1_heights {inp -1.5 inn -0.5 gatea 0.5 gateb 1.5}
switch_vias [expr {$xpair - 1.6}] 0.84 {gatea inp gateb} $ch1_heights $ych1
switch_vias [expr {$xpair + 1.6}] 0.84 {gatea inn gateb} $ch1_heights $ych1
switch_vias [expr {$xpair - 5.5}] 0.84 {gateb inp gatea inp gateb} $ch1_heights $ych1
switch_vias [expr {$xpair + 5.5}] 0.84 {gatea inn gateb inn gatea} $ch1_heights $ych1
set xch1_end [expr {$xpair + 7.38}]
hline m2 0.0 [expr {$xpair - 1.4}] [expr {$ych1 - 1.5}]
hline m2 0.0 [expr {$xpair + 6.54}] [expr {$ych1 - 0.5}]
hline m2 0.0 $xch1_end [expr {$ych1 + 0.5}]
hline m2 [expr {$xgateb - 0.2}] $xch1_end [expr {$ych1 + 1.5}]

# Bring gatea and gateb down the left edge to the pair
vline m3 $xgatea [expr {$ygatea_bottom - 0.2}] [expr {$ych1 + 0.7}]
foreach y [list $ygatea_bottom $ygatea_top [expr {$ych1 + 0.5}]] {
    via2 $xgatea $y
}
vline m3 $xgateb [expr {$ypair_bottom + 2.75}] [expr {$ych1 + 1.7}]
via2 $xgateb [expr {($ychannel_bottom + $ychannel_top) / 2.0}]
via2 $xgateb [expr {$ych1 + 1.5}]

# Drive the input chopper gates, chopb chop over chop chopb on the NMOS and
# chopb chop chop chopb on the PMOS
set lines [dict create chop $ychop chopb $ychopb]
set ych1n_pad [expr {$ych1 + 3.275}]
set ych1p_pad [expr {$ych1 + 3.32}]
switch_gates [expr {$xpair - 1.6}] 0.84 {chopb chop} $ych1n_pad $lines
switch_gates [expr {$xpair + 1.6}] 0.84 {chop chopb} $ych1n_pad $lines
switch_gates [expr {$xpair - 5.5}] 0.84 {chopb chop chop chopb} $ych1p_pad $lines
switch_gates [expr {$xpair + 5.5}] 0.84 {chopb chop chop chopb} $ych1p_pad $lines

# Run chop and chopb past every chopper, clear of the pair
hline m2 0.0 [expr {$xch3_chop + 0.2}] $ychop
hline m2 [expr {$xpair - 6.96}] [expr {$xch3_chop + 0.2}] $ychopb

# Wire the inverter, drains up to chopb in metal3 and sources to the tap bars
set ypad_n [expr {$ych1 + 1.025}]
set ypad_p [expr {$ych1 + 1.07}]
vline m1 $xinverter_n $ypad_n [expr {$ychop + 0.13}] 0.26
via1 $xinverter_n $ychop
vline m1 $xinverter_p $ypad_p [expr {$ychop + 0.13}] 0.26
via1 $xinverter_p $ychop
set xdrain_n [expr {$xinverter_n + 0.895}]
set xdrain_p [expr {$xinverter_p - 0.895}]
via1 $xdrain_n $ych1
via1 $xdrain_p $ych1
hline m2 [expr {$xdrain_n - 0.2}] [expr {$xdrain_p + 0.2}] $ych1
set xchopb [expr {($xdrain_n + $xdrain_p) / 2.0}]
via2 $xchopb $ych1
vline m3 $xchopb [expr {$ych1 - 0.2}] [expr {$ychopb + 0.2}]
via2 $xchopb $ychopb
set xsource_n [expr {$xinverter_n - 0.895}]
via1 $xsource_n $ych1
vline m2 $xsource_n 31.0 [expr {$ych1 + 0.2}]
via1 $xsource_n 31.2
set xsource_p [expr {$xinverter_p + 0.895}]
set ytap [expr {$ywell + 0.8}]
via1 $xsource_p [expr {$ych1 - 0.4}]
vline m2 $xsource_p [expr {$ych1 - 0.6}] [expr {$ych1 + 0.5}]
via2 $xsource_p [expr {$ych1 + 0.3}]
vline m3 $xsource_p [expr {$ych1 + 0.1}] [expr {$ytap + 0.8}]
via2 $xsource_p [expr {$ytap + 0.6}]
vline m2 $xsource_p [expr {$ytap - 0.2}] [expr {$ytap + 0.8}]
via1 $xsource_p $ytap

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
hline m2 [expr {$xtail - 16.07}] [expr {$xring + 0.6}] [expr {$ytail - 0.6}]
via1 [expr {$xring + 0.3}] [expr {$ytail - 0.6}]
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

# Run foldl and foldr along the rows, past the cascode chopper, into the cascode sources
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

# Join the cascode chopper, pdrainl fa pdrainr over pdrainr gp pdrainl, to the cascode drains
set xch2_left [expr {$xch2 - 0.79}]
set xch2_right [expr {$xch2 + 0.79}]
switch_vias $xch2 0.79 {pdrainl fa pdrainr} {pdrainl 1.3 fa -1.3 pdrainr -0.65} $yfold_top
switch_vias $xch2 0.79 {pdrainr gp pdrainl} {pdrainr -1.3 gp 1.3 pdrainl 0.65} $yfold_bottom
cascode_vias $xpcas $yfold_top $yfold_bottom 1.3
set xpcas_drain [expr {$xpcas + 4.935}]
hline m2 [expr {$xch2_left - 0.2}] [expr {$xpcas_drain + 0.2}] [expr {$yfold_top + 1.3}]
hline m2 [expr {$xch2_left - 0.2}] [expr {$xpcas_drain + 0.2}] [expr {$yfold_bottom - 1.3}]

# Cross pdrainl and pdrainr between the rows in metal3, right of the chopper
set xpdrainl [expr {$xch2 + 1.45}]
set xpdrainr [expr {$xch2 + 2.15}]
hline m2 [expr {$xch2_right - 0.2}] [expr {$xpdrainr + 0.2}] [expr {$yfold_top - 0.65}]
hline m2 [expr {$xch2_right - 0.2}] [expr {$xpdrainl + 0.2}] [expr {$yfold_bottom + 0.65}]
vline m3 $xpdrainl [expr {$yfold_bottom + 0.45}] [expr {$yfold_top + 1.5}]
vline m3 $xpdrainr [expr {$yfold_bottom - 1.5}] [expr {$yfold_top - 0.45}]
via2 $xpdrainl [expr {$yfold_bottom + 0.65}]
via2 $xpdrainl [expr {$yfold_top + 1.3}]
via2 $xpdrainr [expr {$yfold_top - 0.65}]
via2 $xpdrainr [expr {$yfold_bottom - 1.3}]

# Strap the cascode chopper gates between its rows, chop on the left and chopb on the right
foreach dx {-0.395 0.395} {
    set x [expr {$xch2 + $dx}]
    vline m1 $x [expr {$yfold_bottom + 2.32}] [expr {$yfold_top - 2.32}] 0.3
    via1 $x [expr {$yfold_gate + 0.4}]
    vline m2 $x [expr {$yfold_gate - 0.5}] [expr {$yfold_gate + 0.6}] 0.28
    via2 $x [expr {$yfold_gate - 0.3}]
}
set xch2_chop [expr {$xch2 - 0.395}]
set xch2_chopb [expr {$xch2 + 0.395}]
vline m3 $xch2_chop [expr {$ychop - 0.2}] [expr {$yfold_gate - 0.1}]
vline m3 $xch2_chopb [expr {$ychopb - 0.2}] [expr {$yfold_gate - 0.1}]
via2 $xch2_chop $ychop
via2 $xch2_chopb $ychopb

# Take fa and gp from the chopper to the right edge, inside the rows
hline m2 [expr {$xch2 - 0.2}] $right [expr {$yfold_top - 1.3}]
hline m2 [expr {$xch2 - 0.2}] $right [expr {$yfold_bottom + 1.3}]

# Strap both cascode gates and take pcas out to the right edge
rect m1 [expr {$xpcas - 4.77}] [expr {$yfold_bottom + 2.705}] \
    [expr {$xpcas + 4.77}] [expr {$yfold_top - 2.705}]
via1 [expr {$xpcas + 4.5}] $yfold_gate
hline m2 [expr {$xpcas + 4.3}] $right $yfold_gate

# Label the ports in schematic order
pin vdd m1 1 20.0 [expr {$ytop - 1.1}] 21.0 [expr {$ytop - 0.5}]
pin vss m1 2 20.0 0.0 21.0 0.6
pin inp m2 3 0.0 [expr {$ych1 - 1.7}] 0.5 [expr {$ych1 - 1.3}]
pin inn m2 4 0.0 [expr {$ych1 - 0.7}] 0.5 [expr {$ych1 - 0.3}]
pin chop m2 5 0.0 [expr {$ychop - 0.2}] 0.5 [expr {$ychop + 0.2}]
pin ntail m2 6 [expr {$right - 0.5}] [expr {$ytail_gate - 0.2}] $right [expr {$ytail_gate + 0.2}]
pin ncas m2 7 [expr {$right - 0.5}] [expr {$ych3_gate - 0.2}] $right [expr {$ych3_gate + 0.2}]
pin pfold m2 8 0.0 [expr {$yfold_gate - 0.2}] 0.5 [expr {$yfold_gate + 0.2}]
pin pcas m2 9 [expr {$right - 0.5}] [expr {$yfold_gate - 0.2}] $right [expr {$yfold_gate + 0.2}]
pin fa m2 10 [expr {$right - 0.5}] [expr {$yfold_top - 1.5}] $right [expr {$yfold_top - 1.1}]
pin fb m2 11 [expr {$right - 0.5}] [expr {$yfb - 0.2}] $right [expr {$yfb + 0.2}]
pin gp m2 12 [expr {$right - 0.5}] [expr {$yfold_bottom + 1.1}] $right [expr {$yfold_bottom + 1.5}]
pin gn m2 13 [expr {$right - 0.5}] [expr {$ygn - 0.2}] $right [expr {$ygn + 0.2}]

# Name the inner nets
tag tail m3 [expr {$xtailcol - 0.2}] $ytail [expr {$xtailcol + 0.2}] [expr {$ytail + 0.3}]
tag foldl m3 [expr {$xfoldl - 0.2}] 33.0 [expr {$xfoldl + 0.2}] 33.5
tag foldr m3 [expr {$xfoldr - 0.2}] 33.0 [expr {$xfoldr + 0.2}] 33.5
tag mirl m3 [expr {$xmirlcol - 0.2}] 9.0 [expr {$xmirlcol + 0.2}] 9.5
tag mirr m3 [expr {$xmirrcol - 0.2}] 8.0 [expr {$xmirrcol + 0.2}] 8.5
tag gatea m3 [expr {$xgatea - 0.2}] 32.0 [expr {$xgatea + 0.2}] 32.5
tag gateb m3 [expr {$xgateb - 0.2}] 32.0 [expr {$xgateb + 0.2}] 32.5
tag chopb m3 [expr {$xchopb - 0.2}] 37.0 [expr {$xchopb + 0.2}] 37.5
foreach {net y} [list pdrainl [expr {$yfold_top + 1.3}] pdrainr [expr {$yfold_bottom - 1.3}]] {
    tag $net m2 [expr {$xpcas - 4.7}] [expr {$y - 0.2}] [expr {$xpcas - 4.2}] [expr {$y + 0.2}]
}
foreach {net y} [list ndrainl [expr {$yncas_top + 0.6}] ndrainr [expr {$yncas_bottom - 0.6}]] {
    tag $net m2 [expr {$xncas - 3.8}] [expr {$y - 0.2}] [expr {$xncas - 3.3}] [expr {$y + 0.2}]
}

# Write the GDS
select top cell
puts "tyrafe_input bbox [box values]"
gds write tyrafe_input.gds
quit -noprompt
