#!/usr/bin/env tclsh
# TYRAFE model linearity

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]

# Sweep the model across each range and report its gain error against output level
# usage: tclsh model/linearity.tcl RUN_FOLDER
# RUN_FOLDER is the model bench's folder of one corner, which holds parameters.txt and header.spice.
proc linearity {folder} {
    set header [file join $folder header.spice]
    set parameters [file join $folder parameters.txt]
    foreach path [list $header $parameters] {
        if {![file isfile $path]} {
            error "no $path; run the model bench at this corner first"
        }
    }
    set card {}
    foreach line [split [string trim [characterise::slurp $parameters]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$parameters: unreadable line: $line"
        }
        lappend card {*}$line
    }
    if {![regexp -line {^\.param vdd=(\S+)$} [characterise::slurp $header] -> vdd]} {
        error "$header: no .param vdd line"
    }
    set work [file join $folder linearity]
    file mkdir $work
    cd $work

    characterise::standalone $work
    puts "model parameters from $parameters"
    puts [format "%-6s %-8s %12s %16s %14s" range out_v gain "gain_error_pct" "deviation_mv"]

    # Sweep the input so that out runs 50 mV inside each rail
    foreach gain {5 20} range {0 1} {
        set text [characterise::model_deck "TYRAFE model linearity, gain $gain" $header $card "dc 0" $range [list \
            "op" \
            "let span = (v(supply) / 2 - 0.05) / $gain" \
            "let step = span / 200" \
            "dc vstim \$&span -\$&span -\$&step" \
            "let input = v(inp) - v(vref)" \
            "let output = v(out)" \
            "wrdata sweep_gain$gain.txt input output" \
            "let sweep_points = length(output)" \
            "print sweep_points"]]
        characterise::simulate $work linearity_gain$gain $text
        set rows [measure::read_columns [file join $work sweep_gain$gain.txt]]
        set inputs [lreverse [measure::column $rows 1]]
        set outputs [lreverse [measure::column $rows 3]]

        # Take the two-point line between 200 mV from each rail as the reference
        set low [measure::interpolate $outputs $inputs 0.2]
        set high [measure::interpolate $outputs $inputs [expr {$vdd - 0.2}]]
        set slope [expr {($vdd - 0.4) / ($high - $low)}]

        # Report the incremental gain and the distance from that line at each level
        set levels [list 0.1 0.2]
        foreach fraction {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9} {
            lappend levels [expr {$fraction * $vdd}]
        }
        lappend levels [expr {$vdd - 0.2}] [expr {$vdd - 0.1}]
        foreach level $levels {
            set input [measure::interpolate $outputs $inputs $level]
            set below [measure::interpolate $outputs $inputs [expr {$level - 0.01}]]
            set above [measure::interpolate $outputs $inputs [expr {$level + 0.01}]]
            set incremental [expr {0.02 / ($above - $below)}]
            set line [expr {0.2 + $slope * ($input - $low)}]
            puts [format "%-6s %-8.3f %12.5f %16.5f %14.4f" $gain $level $incremental \
                [expr {100.0 * ($incremental / $gain - 1)}] [expr {1000.0 * ($level - $line)}]]
        }
        puts [format "gain %s: two-point gain error %.5f %%" $gain [expr {100.0 * ($slope / $gain - 1)}]]
    }
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh model/linearity.tcl RUN_FOLDER"
    exit 2
}
if {[catch {linearity [file normalize [lindex $argv 0]]} message]} {
    puts stderr "linearity: $message"
    exit 1
}
