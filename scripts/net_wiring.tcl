#!/usr/bin/env tclsh
# Wiring capacitance of chosen nets

namespace eval wiring {}

# Look up one coupling, zero where there is none
proc wiring::coupling {pairs net other} {
    if {[dict exists $pairs $net $other]} {
        return [dict get $pairs $net $other]
    }
    return 0.0
}

# Read the capacitors of an extracted netlist into a dict of {net other} -> farads
# Every line must be a comment, a subcircuit line, a device, a continuation or a capacitor.
proc wiring::parse {text} {
    set pairs [dict create]
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^[*+xXrRmM.]} $line]} {
            continue
        }
        if {![regexp {^[cC]\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> first second value]} {
            error "unparsed netlist line: $line"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "unparsed capacitance: $line"
        }
        incr found
        foreach {net other} [list $first $second $second $first] {
            dict set pairs $net $other [expr {[coupling $pairs $net $other] + $value}]
        }
    }
    if {$found == 0} {
        error "no capacitors found"
    }
    return $pairs
}

# Total of one net to every other net, and its couplings largest first, in fF
proc wiring::net {pairs net} {
    if {![dict exists $pairs $net]} {
        error "net $net has no wiring capacitance in the netlist"
    }
    set total 0.0
    set couplings {}
    dict for {other farads} [dict get $pairs $net] {
        if {$other eq $net} {
            continue
        }
        set total [expr {$total + $farads * 1e15}]
        lappend couplings [list $other [expr {$farads * 1e15}]]
    }
    return [list $total [lsort -real -decreasing -index 1 $couplings]]
}

# Print one line a net
proc wiring::report {path nets} {
    set handle [open $path]
    set pairs [parse [read $handle]]
    close $handle
    foreach net $nets {
        lassign [net $pairs $net] total couplings
        set largest {}
        foreach coupling [lrange $couplings 0 2] {
            lassign $coupling other fF
            lappend largest [format "%s %.1f" $other $fF]
        }
        puts [format "%s %s: %.1f fF (largest to %s)" [file rootname [file tail $path]] $net $total [join $largest ", "]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/net_wiring.tcl NETLIST NET ..."
        exit 2
    }
    if {[catch {wiring::report [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "net_wiring: $message"
        exit 1
    }
}
