# tyrafe_bias layout

load tyrafe_bias -silent
units internal
snap internal

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Contact a row of ring li up to metal1
proc ringstrap {x1 x2 y} {
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Floorplan, in um from the lower left corner
# Rings of one kind stand 0.3 um apart and rings of opposite kinds 0.8 um, just over the
# 0.76 um that diff/tap.20 asks between an n-tap and a p-tap.
set xstring 8.89
set ystring 17.41
set pitch 0.83
set xmos 18.7
set column 7.51
set ynunit 2.545
set yncascode 9.315
set ymiddle 17.38
set ypcascode 24.99
set ypunit 32.1
set right [expr {$xmos + 23.89}]
set top 35.585

# Routing columns and lines
set xpcas 17.75
set xncas 18.35
set xntail [expr {$xmos + 0.145}]
set xiabn $xntail
set xpd [expr {$xmos + 10.07}]
set xpdb [expr {$xmos + 22.0}]
set xiabp [expr {$xmos + 23.5}]
set xpfold [expr {$xmos + 19.99}]
set yntail_line 1.4
set yncas_line 2.0
set ypcas_line 2.6
set ypd [expr {$ymiddle + 2.9}]
set ypdb [expr {$ymiddle - 2.9}]
set yndrain [expr {$yncascode + 2.0}]
set ypdrain [expr {$ypcascode - 2.0}]
set yvss 0.5
set yvdd 34.9

# Centre of bar k, the n string in bars 0 to 8 and the p string in bars 9 to 19
proc xbar {k} {
    return [expr {$::xstring + ($k - 9.5) * $::pitch}]
}
set ybottom [expr {$ystring - 15.5}]
set ytop [expr {$ystring + 15.5}]

# Place both strings in one array, one bar per unit, ringed by a substrate tap
puts "placing the strings"
device string res_high_po_0p35 {l 29 nx 20} $xstring $ystring

# Join each string end to end, from iref at the top of bar 0 and pfold at the top of bar 9
for {set k 0} {$k < 19} {incr k} {
    if {$k == 8} continue
    set y [expr {($k < 9 ? $k : $k - 9) % 2 ? $ytop : $ybottom}]
    rect m1 [expr {[xbar $k] - 0.125}] [expr {$y - 1.05}] [expr {[xbar [expr {$k + 1}]] + 0.125}] [expr {$y + 1.05}]
}

# Place the NMOS units in one row on vss, all drains to the right, cascodes above
# The generator's w is per finger, so each 12 um cascode is two fingers of 6 um and each
# 10 um PMOS cascode two of 5 um.
puts "placing the mirrors"
set nmos nfet_g5v0d10v5
set pmos pfet_g5v0d10v5
foreach name {reference sink iabp_sink} k {0 1 2} {
    set x [expr {$xmos + 3.605 + $k * $column}]
    set xcol($name) $x
    device $name $nmos {w 2.5 l 5 nf 1} $x $ynunit
    device ${name}_cascode $nmos {w 6 l 2.5 nf 2} $x $yncascode
}

# Place the PMOS units side by side under the vdd strap, cascodes below
foreach name {iabn_source fold_source} k {0 1} {
    set x [expr {$xmos + 4.96 + $k * 10.22}]
    set xcol($name) $x
    device $name $pmos {w 4 l 8 nf 1} $x $ypunit
    device [string map {source cascode} $name] $pmos {w 5 l 3 nf 2} $x $ypcascode
}

# Place the switches and the inverter in the middle row, nfets first
set switch {w 1.5 l 1.2 nf 1}
foreach {name kind params dx} [list \
    off_ncas $nmos {w 4 l 1.2 nf 1} 1.56 \
    off_ntail $nmos $switch 4.98 \
    off_iabn $nmos $switch 8.40 \
    inverter_n $nmos {w 2 l 0.7 nf 1} 11.57 \
    inverter_p $pmos {w 4 l 0.7 nf 1} 14.99 \
    off_pfold $pmos $switch 18.16 \
    off_pcas $pmos $switch 21.58] {
    set xswitch($name) [expr {$xmos + $dx}]
    device $name $kind $params $xswitch($name) $ymiddle
}

# Place off_iabp beside the PMOS units, under the pdb column so that pdb drops onto its gate
set xswitch(off_iabp) $xpdb
device off_iabp $pmos $switch $xpdb $ypunit

# Merge the n-wells between the PMOS cascodes and down to the middle row
# Separate high-voltage wells would need 2 um between them (nwell.8).
set xd $xcol(iabn_source)
set xe $xcol(fold_source)
rect nwell [expr {$xd + 4.0}] [expr {$ypcascode - 3.985}] [expr {$xe - 4.0}] [expr {$ypcascode + 3.985}]
rect nwell [expr {$xswitch(inverter_p) - 1.64}] [expr {$ymiddle + 2.0}] \
    [expr {$xswitch(off_pcas) + 1.89}] [expr {$ypcascode - 3.9}]

# Draw the supply straps
puts "wiring"
rect m1 0 0 $right $yvss
rect m1 0 $yvdd $right $top
ringstrap 0.4 17.4 0.265

# Contact each unit ring under its strap, tie the unit source to it and bridge it to the cascode ring in li
foreach name {reference sink iabp_sink} {
    set x $xcol($name)
    ringstrap [expr {$x - 3.2}] [expr {$x + 3.2}] [expr {$ynunit - 2.215}]
    rect li [expr {$x - 3.4}] [expr {$ynunit - 0.3}] [expr {$x - 2.56}] [expr {$ynunit + 0.3}]
    rect li [expr {$x - 1.0}] [expr {$ynunit + 2.13}] [expr {$x - 0.6}] [expr {$yncascode - 3.88}]
}
foreach name {iabn_source fold_source} {
    set x $xcol($name)
    ringstrap [expr {$x - 4.7}] [expr {$x + 4.7}] [expr {$ypunit + 3.01}]
    rect li [expr {$x - 4.9}] [expr {$ypunit - 0.3}] [expr {$x - 4.06}] [expr {$ypunit + 0.3}]
    rect li [expr {$x - 1.0}] [expr {$ypcascode + 3.425}] [expr {$x - 0.6}] [expr {$ypunit - 2.925}]
}

# Tie each switch source to its ring, and bridge the rings to their neighbours in li
foreach {name y x1 x2} [list off_ncas $ymiddle 0.66 1.5 off_ntail $ymiddle 0.66 1.5 \
    off_iabn $ymiddle 0.66 1.5 off_pfold $ymiddle 0.66 1.5 off_pcas $ymiddle 0.66 1.5 \
    inverter_n $ymiddle -1.25 -0.41 inverter_p $ymiddle 0.41 1.25 off_iabp $ypunit -1.5 -0.66] {
    set x $xswitch($name)
    rect li [expr {$x + $x1}] [expr {$y - 0.3}] [expr {$x + $x2}] [expr {$y + 0.3}]
}
foreach {name half} {off_ncas 3.05 off_ntail 1.8 off_iabn 1.8 inverter_n 2.05} {
    set x $xswitch($name)
    rect li [expr {$x - 0.2}] [expr {$yncascode + 3.88}] [expr {$x + 0.2}] [expr {$ymiddle - $half + 0.17}]
}
foreach {name half} {inverter_p 3.095 off_pfold 1.845} {
    set x $xswitch($name)
    rect li [expr {$x - 0.2}] [expr {$ymiddle + $half - 0.17}] [expr {$x + 0.2}] [expr {$ypcascode - 3.425}]
}
rect li [expr {$xswitch(off_pfold) + 1.33}] [expr {$ymiddle - 0.2}] [expr {$xswitch(off_pcas) - 1.33}] [expr {$ymiddle + 0.2}]
rect li [expr {$xe + 4.73}] [expr {$ypunit - 0.2}] [expr {$xpdb - 1.33}] [expr {$ypunit + 0.2}]

# Join each unit drain to both sources of its cascode
foreach {name yunit y drain source} [list \
    reference $ynunit [expr {$yncascode - 2.0}] 2.645 2.79 \
    sink $ynunit [expr {$yncascode - 2.0}] 2.645 2.79 \
    iabp_sink $ynunit [expr {$yncascode - 2.0}] 2.645 2.79 \
    iabn_source $ypunit [expr {$ypcascode + 2.0}] 4.145 3.29 \
    fold_source $ypunit [expr {$ypcascode + 2.0}] 4.145 3.29] {
    set x $xcol($name)
    via1 [expr {$x + $drain}] $yunit
    vline m2 [expr {$x + $drain}] [expr {min($y, $yunit)}] [expr {max($y, $yunit)}]
    via1 [expr {$x - $source}] $y
    via1 [expr {$x + $source}] $y
    hline m2 [expr {$x - $source - 0.13}] [expr {$x + max($source + 0.13, $drain + 0.2)}] $y
}

# Gate the NMOS units with ntail and their cascodes with ncas, on their bottom pads
hline m1 [expr {$xntail - 0.18}] [expr {$xcol(iabp_sink) + 2.48}] [expr {$ynunit - 1.525}] 0.23
hline m1 $xncas [expr {$xcol(iabp_sink) + 2.625}] [expr {$yncascode - 3.275}] 0.23

# Gate the PMOS units with pfold on their top pads, from the top of bar 9 over the strings
set ypfold [expr {$ypunit + 2.32}]
hline m1 [expr {[xbar 9] - 0.125}] [expr {$xpfold + 0.18}] $ypfold 0.23
rect m1 [expr {[xbar 9] - 0.125}] [expr {$ytop + 1.0}] [expr {[xbar 9] + 0.125}] $ypfold

# Gate the PMOS cascodes with pcas on their bottom pads
set ypcas [expr {$ypcascode - 2.82}]
hline m1 [expr {$xpcas - 0.18}] [expr {$xswitch(off_pcas) - 0.565}] $ypcas 0.23

# Take iref from the top of bar 0 down the west ring to the south edge
rect m1 0.25 [expr {$ytop + 0.4}] [xbar 0] [expr {$ytop + 0.8}]
vline m1 0.4 0.67 [expr {$ytop + 0.8}] 0.3
via1 0.4 0.8
vline m2 0.4 0 0.98 0.3

# Bring ntail, ncas, pcas and pfold from the string ends to the west edge and the channel
hline m2 0 [expr {$xntail + 0.2}] $yntail_line
via1 [xbar 8] $yntail_line
hline m2 0 $xncas $yncas_line
via1 [expr {([xbar 0] + [xbar 1]) / 2.0}] $yncas_line
hline m2 0 [expr {$xpcas + 0.2}] $ypcas_line
via1 [xbar 19] $ypcas_line
hline m2 0 [expr {[xbar 9] + 0.13}] $ypfold
via1 [xbar 9] $ypfold

# Run ntail over the reference ring to the unit gates, its cascode drain and off_ntail
via1 $xntail $yntail_line
rect m1 [expr {$xntail - 0.18}] [expr {$ynunit - 1.64}] [expr {$xntail + 0.18}] [expr {$yntail_line + 0.13}]
vline m2 $xntail [expr {$yntail_line - 0.2}] [expr {$ymiddle - 0.2}]
via1 $xcol(reference) $yndrain
hline m2 [expr {$xntail - 0.2}] $xcol(reference) $yndrain
via1 [expr {$xswitch(off_ntail) - 0.745}] [expr {$ymiddle - 0.4}]
hline m2 [expr {$xntail - 0.2}] [expr {$xswitch(off_ntail) - 0.615}] [expr {$ymiddle - 0.4}]

# Run ncas up the channel in metal1 to the cascode gates and off_ncas
via1 $xncas $yncas_line
vline m1 $xncas [expr {$yncas_line - 0.13}] [expr {$ymiddle + 0.15}] 0.3
hline m1 [expr {$xncas - 0.15}] [expr {$xswitch(off_ncas) - 0.63}] $ymiddle 0.3

# Run pcas up the channel to the PMOS cascode gates, then down to the sink cascode drain and off_pcas
vline m2 $xpcas [expr {$ypcas_line - 0.2}] [expr {$ypcas + 0.2}]
via1 $xpcas $ypcas
via1 $xcol(sink) $yndrain
vline m2 $xcol(sink) $yndrain $ypcas
via1 $xcol(sink) $ypcas
set x [expr {$xswitch(off_pcas) - 0.745}]
via1 $x $ypcas
vline m2 $x [expr {$ymiddle + 0.4}] $ypcas
via1 $x [expr {$ymiddle + 0.4}]

# Run iabp from its cascode drain up the east edge, past off_iabp
via1 $xcol(iabp_sink) $yndrain
hline m2 $xcol(iabp_sink) [expr {$xiabp + 0.2}] $yndrain
vline m2 $xiabp [expr {$yndrain - 0.2}] $top
via1 [expr {$xpdb + 0.745}] $ypunit
hline m2 [expr {$xpdb + 0.745}] $xiabp $ypunit

# Run iabn from its cascode drain to off_iabn and up the iabn_source ring to the north edge
via1 $xd $ypdrain
hline m2 [expr {$xiabn - 0.2}] [expr {$xswitch(off_iabn) - 0.545}] $ypdrain
vline m2 $xiabn $ypdrain $top
set x [expr {$xswitch(off_iabn) - 0.745}]
vline m2 $x [expr {$ymiddle + 0.4}] $ypdrain
via1 $x [expr {$ymiddle + 0.4}]

# Run pfold from the fold cascode drain to off_pfold and up to the PMOS unit gates
via1 $xe $ypdrain
hline m2 $xe [expr {$xpfold + 0.2}] $ypdrain
vline m2 $xpfold $ypdrain $ypfold
via1 $xpfold $ypfold
set x [expr {$xswitch(off_pfold) - 0.745}]
vline m2 $x [expr {$ymiddle + 0.4}] $ypdrain
via1 $x [expr {$ymiddle + 0.4}]

# Drive the nfet gates and the inverter from pd above the middle row
# pd and pdb run along the row in metal1, so that the metal2 columns cross them.
hline m1 [expr {$xswitch(off_ncas) - 0.58}] [expr {$xswitch(inverter_p) + 0.33}] $ypd 0.3
foreach {name ypad} {off_ncas 2.16 off_ntail 0.91 off_iabn 0.91 inverter_n 1.16 inverter_p 2.205} {
    set x $xswitch($name)
    rect m1 [expr {$x - 0.13}] [expr {$ymiddle + $ypad}] [expr {$x + 0.13}] $ypd
}
via1 $xpd $ypd
vline m2 $xpd $ypd $top

# Drive the pfet gates from pdb below the middle row, fed by the inverter drains
hline m1 [expr {$xswitch(inverter_n) + 0.315}] [expr {$xpdb + 0.18}] $ypdb 0.3
foreach x [list [expr {$xswitch(inverter_n) + 0.495}] [expr {$xswitch(inverter_p) - 0.495}]] {
    via1 $x [expr {$ymiddle - 0.6}]
    vline m2 $x $ypdb [expr {$ymiddle - 0.6}]
    via1 $x $ypdb
}
foreach name {off_pfold off_pcas} {
    set x $xswitch($name)
    rect m1 [expr {$x - 0.13}] $ypdb [expr {$x + 0.13}] [expr {$ymiddle - 0.955}]
}
via1 $xpdb $ypdb
vline m2 $xpdb $ypdb $top
via1 $xpdb [expr {$ypunit + 1.07}]

# Label the ports in schematic order
set edge 0.5
pin vdd m1 1 0 $yvdd $right $top
pin vss m1 2 0 0 $right $yvss
pin iref m2 3 0.25 0 0.55 $edge
pin pd m2 4 [expr {$xpd - 0.2}] [expr {$top - $edge}] [expr {$xpd + 0.2}] $top
pin pdb m2 5 [expr {$xpdb - 0.2}] [expr {$top - $edge}] [expr {$xpdb + 0.2}] $top
pin ntail m2 6 0 [expr {$yntail_line - 0.2}] $edge [expr {$yntail_line + 0.2}]
pin ncas m2 7 0 [expr {$yncas_line - 0.2}] $edge [expr {$yncas_line + 0.2}]
pin pfold m2 8 0 [expr {$ypfold - 0.2}] $edge [expr {$ypfold + 0.2}]
pin pcas m2 9 0 [expr {$ypcas_line - 0.2}] $edge [expr {$ypcas_line + 0.2}]
pin iabp m2 10 [expr {$xiabp - 0.2}] [expr {$top - $edge}] [expr {$xiabp + 0.2}] $top
pin iabn m2 11 [expr {$xiabn - 0.2}] [expr {$top - $edge}] [expr {$xiabn + 0.2}] $top

# Write the GDS
select top cell
puts "tyrafe_bias bbox [box values]"
gds write tyrafe_bias.gds
quit -noprompt
