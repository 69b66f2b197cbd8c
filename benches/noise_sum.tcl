#!/usr/bin/env tclsh
# Input-referred noise sum

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# Read "name = value" lines of an ngspice noise2 plot
# Values may be nan, which ngspice prints for a negative spectral density.
proc noise::parse_totals {text} {
    set totals [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            error "unparsed noise line: $line"
        }
        set value [string tolower $value]
        if {$value in {nan -nan +nan}} {
            set value nan
        } elseif {![string is double -strict $value]} {
            error "unparsed noise value for $name: $value"
        }
        dict set totals $name $value
    }
    if {[dict size $totals] == 0} {
        error "no noise totals found"
    }
    return $totals
}

# Keep the input-referred terms that no other term refines
proc noise::leaf_terms {totals} {
    set names [lsearch -all -inline -glob [dict keys $totals] inoise_total?*]
    set leaves [dict create]
    foreach name $names {
        set refined 0
        foreach other $names {
            if {[string first $name. $other] == 0 || [string first ${name}_ $other] == 0} {
                set refined 1
                break
            }
        }
        if {!$refined} {
            dict set leaves $name [dict get $totals $name]
        }
    }
    if {[dict size $leaves] == 0} {
        error "no input-referred noise terms found"
    }
    return $leaves
}

# Root-sum-square of every term, with each on switch's channel noise taken as 4kTR
# switches: device or block paths such as xfeedback.xtap1n or xfeedback; ohms: the measured on-resistance
proc noise::input_total {totals switches ohms kelvin band_hz} {
    variable boltzmann
    if {$ohms < 0 || $kelvin <= 0 || $band_hz <= 0} {
        error "bad switch resistance, temperature or band: $ohms $kelvin $band_hz"
    }
    set square 0.0
    set replaced 0
    dict for {name value} [leaf_terms $totals] {
        set on_switch 0
        foreach switch $switches {
            if {[string first .$switch. $name] >= 0} {
                set on_switch 1
            }
        }
        if {$on_switch && [string match *.id $name]} {
            incr replaced
            continue
        }
        if {$value eq "nan" || $value < 0} {
            error "negative noise from $name"
        }
        set square [expr {$square + $value * $value}]
    }
    if {[llength $switches] > 0 && $replaced == 0} {
        error "no channel noise term found for the switches $switches"
    }
    if {[llength $switches] > 0} {
        set square [expr {$square + 4.0 * $boltzmann * $kelvin * $ohms * $band_hz}]
    }
    return [expr {sqrt($square)}]
}

# Read one labelled value from a run log, "name = value" or "name: value"
proc noise::log_value {text name} {
    if {![regexp -line "^$name\\s*(?:=|:)\\s*(\\S+)\\s*$" $text -> value]} {
        error "no $name in the run log"
    }
    return $value
}

proc noise::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Post step of the noise bench: read the run folder, print the figure
proc noise::main {folder} {
    set log [read_file [file join $folder run.log]]
    set totals [parse_totals [read_file [file join $folder noise_totals.txt]]]
    set switches [log_value $log "noise switches"]
    set ohms [log_value $log switch_ohm]
    set kelvin [log_value $log noise_kelvin]
    set band_hz [log_value $log noise_band_hz]
    puts "noise sum: [dict size $totals] totals, on switches [split $switches ,]"
    set total [input_total $totals [split $switches ,] $ohms $kelvin $band_hz]
    puts [format "input_noise_uvrms = %.4f" [expr {$total * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]} message]} {
        puts stderr "noise sum failed: $message"
        exit 1
    }
}
