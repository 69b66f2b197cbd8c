# xschem view tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set out_folder [file join $root build xschem]
set case_folder [file join $out_folder cases]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    file mkdir $::case_folder
    set path [file join $::case_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read the port list of a subcircuit
proc subckt_ports {path cell} {
    set text [read_text $path]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [lindex $words 1] ne $cell} {
            continue
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend ports $word
        }
        if {![llength $ports]} {
            error "subcircuit $cell in $path has no ports"
        }
        return $ports
    }
    error "no subcircuit $cell in $path"
}

# Read the pins of an xschem symbol, in netlist order
# xschem 3.4.7 sorts the pins by sim_pinnumber when they carry one, else keeps their order in the file.
# A symbol where only some pins are numbered is refused, since its order depends on the sort.
proc symbol_pins {path} {
    set pins {}
    set numbered 0
    foreach line [split [read_text $path] \n] {
        if {![string match {B 5 *} $line]} {
            continue
        }
        if {![regexp {^B 5( -?[0-9.]+){4} \{(.*)\}$} $line -> -> attributes]} {
            error "unparsed pin line in $path: $line"
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            error "pin without a name in $path: $line"
        }
        set number ""
        if {[regexp {(?:^|\s)sim_pinnumber=(\S+)} $attributes -> number]} {
            if {![string is integer -strict $number]} {
                error "unparsed sim_pinnumber $number of pin $name in $path"
            }
            incr numbered
        }
        lappend pins [list $name $number]
    }
    if {![llength $pins]} {
        error "no pins in $path"
    }
    if {$numbered == 0} {
        return [lmap pin $pins {lindex $pin 0}]
    }
    if {$numbered != [llength $pins]} {
        error "only $numbered of [llength $pins] pins in $path have a sim_pinnumber"
    }
    set pins [lsort -integer -index 1 $pins]
    set numbers [lmap pin $pins {lindex $pin 1}]
    if {[llength [lsort -unique $numbers]] != [llength $numbers]} {
        error "repeated sim_pinnumber in $path: $numbers"
    }
    return [lmap pin $pins {lindex $pin 0}]
}

# Name the first difference between two pin lists, empty when they agree
proc pin_difference {symbol subckt} {
    set position 0
    foreach one $symbol two $subckt {
        incr position
        if {$one ne $two} {
            return "pin $position is '$one' on the symbol and '$two' in the subcircuit"
        }
    }
    if {[llength $symbol] != [llength $subckt]} {
        return "[llength $symbol] pins on the symbol and [llength $subckt] in the subcircuit"
    }
    return ""
}

# Return the nets of one instance line, subcircuit name last
proc instance_line {text instance} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $instance} {
            return [lrange $words 1 end]
        }
    }
    error "no instance $instance in the netlist"
}

# Netlist the testbench once, refuse a netlist with any missing symbol
set netlist_text ""
proc netlist {} {
    if {$::netlist_text ne ""} {
        return $::netlist_text
    }
    set path [file join $::out_folder tyrafe_tb.spice]
    file mkdir $::out_folder
    file delete $path
    puts "xschem: netlisting xschem/tyrafe_tb.sch into $::out_folder"

    # Give xschem a home folder, because it crashes when HOME is unset
    set home [file join $::out_folder home]
    if {[info exists ::env(HOME)] && $::env(HOME) ne "" && [file isdirectory $::env(HOME)]} {
        set home $::env(HOME)
    }
    file mkdir $home

    # Run from the project root, where the schematic's symbol paths start
    set here [pwd]
    cd $::root
    set status [catch {
        exec env PDK_ROOT=$::pdk_root HOME=$home xschem --rcfile $::pdk_root/sky130A/libs.tech/xschem/xschemrc \
            -n -s -q --no_x -o $::out_folder xschem/tyrafe_tb.sch 2>@1
    } output]
    cd $here
    if {$status} {
        error "xschem failed: $output"
    }

    # Check the netlist itself, since xschem can exit 0 with symbols missing
    if {![file exists $path] || [file size $path] == 0} {
        error "xschem wrote no netlist at $path: $output"
    }
    set text [read_text $path]
    set missing [regexp -all -inline -line {^.*IS MISSING.*$} $text]
    if {[llength $missing]} {
        error "symbols missing in the netlist: [join $missing {; }]"
    }
    set ::netlist_text $text
    return $text
}

# Run the netlisted deck at tt from its own folder
proc run_deck {} {
    netlist

    # Write the run folder's settings
    # Without ngbehavior=hsa, multi-finger devices of the kit take the wrong model bin.
    set spiceinit [open [file join $::out_folder .spiceinit] w]
    puts $spiceinit "set ngbehavior=hsa\nset num_threads=1"
    close $spiceinit
    puts "ngspice: running tyrafe_tb.spice at tt"
    set start [clock milliseconds]
    set here [pwd]
    cd $::out_folder
    set status [catch {exec ngspice -b tyrafe_tb.spice 2>@1} output]
    cd $here
    set log [open [file join $::out_folder tyrafe_tb.log] w]
    puts $log $output
    close $log
    puts "ngspice: done in [expr {([clock milliseconds] - $start) / 1000.0}] s"

    # Refuse any error line and any missing figure
    if {$status} {
        error "ngspice failed, see build/xschem/tyrafe_tb.log: [string range $output end-400 end]"
    }
    set problems [regexp -all -inline -line -nocase \
        {^.*(?:\m(?:error|fatal|aborted|failed|singular)\M|timestep too small).*$} $output]
    if {[llength $problems]} {
        error "ngspice reported: [join $problems {; }]"
    }
    set figures [dict create]
    foreach name {gain_error_pct output_stage_ua} {
        set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\$" $output]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
            error "no single $name in the ngspice output"
        }
        dict set figures $name [lindex $values 1]
    }
    puts "ngspice: gain_error_pct = [dict get $figures gain_error_pct] %,\
        output_stage_ua = [dict get $figures output_stage_ua] uA"
    return $figures
}

# Check the pin readers on small cases
set case_symbol [write_case three_pins.sym "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {type=subcircuit\n}\nV {}\nS {}\nE {}
B 5 -2.5 17.5 2.5 22.5 {name=b dir=in sim_pinnumber=2}
B 5 -2.5 -2.5 2.5 2.5 {name=a dir=in sim_pinnumber=1}
B 5 -2.5 37.5 2.5 42.5 {name=c dir=out sim_pinnumber=3}
"]
set case_good [write_case three_pins_good.sp "* case\n.subckt cell a b\n+ c w=1\n.ends cell\n"]
set case_swapped [write_case three_pins_swapped.sp "* case\n.subckt cell a c b\n.ends cell\n"]

test pins-good-pair {a symbol numbered out of file order matches its subcircuit} -body {
    pin_difference [symbol_pins $case_symbol] [subckt_ports $case_good cell]
} -result ""

test pins-swapped-pair {two swapped ports are reported} -body {
    pin_difference [symbol_pins $case_symbol] [subckt_ports $case_swapped cell]
} -result {pin 2 is 'b' on the symbol and 'c' in the subcircuit}

test pins-short-list {a port missing at the end is reported} -body {
    pin_difference {a b c} {a b}
} -result {pin 3 is 'c' on the symbol and '' in the subcircuit}

test pins-missing-symbol {a missing symbol fails} -body {
    symbol_pins [file join $case_folder no_such.sym]
} -returnCodes error -match glob -result {couldn't open*}

test pins-garbled-pin {a pin box with a broken coordinate fails} -body {
    symbol_pins [write_case garbled.sym "K {type=subcircuit}\nB 5 -2.5 x 2.5 2.5 {name=a dir=in}\n"]
} -returnCodes error -match glob -result {unparsed pin line*}

test pins-unnamed {a pin without a name fails} -body {
    symbol_pins [write_case unnamed.sym "K {type=subcircuit}\nB 5 -2.5 -2.5 2.5 2.5 {dir=in}\n"]
} -returnCodes error -match glob -result {pin without a name*}

test pins-part-numbered {a symbol with only some pins numbered fails} -body {
    symbol_pins [write_case part_numbered.sym "B 5 0 0 1 1 {name=a sim_pinnumber=1}\nB 5 0 2 1 3 {name=b}\n"]
} -returnCodes error -match glob -result {only 1 of 2 pins*}

test pins-no-pins {a file with no pins fails} -body {
    symbol_pins [write_case empty.sym "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\n"]
} -returnCodes error -match glob -result {no pins in*}

test ports-missing-cell {a subcircuit absent from its file fails} -body {
    subckt_ports $case_good other
} -returnCodes error -match glob -result {no subcircuit other in*}

# Compare the symbols with their subcircuits
test symbol-tyrafe {tyrafe.sym has the pins of .subckt tyrafe, in order} -body {
    pin_difference [symbol_pins [file join $root xschem tyrafe.sym]] \
        [subckt_ports [file join $root circuit tyrafe.sp] tyrafe]
} -result ""

test symbol-testbed {tyrafe_testbed.sym has the pins of the bench fixture, in order} -body {
    pin_difference [symbol_pins [file join $root xschem tyrafe_testbed.sym]] \
        [subckt_ports [file join $root benches fixtures.sp] tyrafe_testbed]
} -result ""

# Check the testbench netlist
test netlist-written {the testbench netlists with every symbol found} -body {
    regexp -line {^\*\*\.subckt tyrafe_tb$} [netlist]
} -result 1

test netlist-tyrafe-line {the tyrafe instance netlists in the order of .subckt tyrafe} -body {
    set words [instance_line [netlist] xdut]
    puts "netlist: xdut $words"
    list [lindex $words end] [pin_difference [lrange $words 0 end-1] \
        [subckt_ports [file join $root circuit tyrafe.sp] tyrafe]]
} -result {tyrafe {}}

test netlist-testbed-line {the fixture instance netlists in the order of .subckt tyrafe_testbed} -body {
    set words [instance_line [netlist] xbed]
    list [lindex $words end] [pin_difference [lrange $words 0 end-1] \
        [subckt_ports [file join $root benches fixtures.sp] tyrafe_testbed]]
} -result {tyrafe_testbed {}}

test netlist-includes {the deck reads the kit's library and the project files by absolute paths} -body {
    set text [netlist]
    set expected [list "$pdk_root/sky130A/libs.tech/ngspice/sky130.lib.spice tt"]
    foreach file {benches/fixtures.sp circuit/tyrafe_bias.sp circuit/tyrafe_input.sp
            circuit/tyrafe_output.sp circuit/tyrafe_feedback.sp circuit/tyrafe.sp} {
        lappend expected [file join $root $file]
    }
    set found {}
    foreach {-> card path} [regexp -all -inline -line {^\.(include|lib) (.*)$} $text] {
        if {![file exists [lindex $path 0]]} {
            error "the deck's .$card names a missing file: $path"
        }
        lappend found $path
    }
    expr {$found eq $expected ? "" : $found}
} -result ""

# Run the testbench at tt
test deck-tt {at tt the gain-5 error is within 1 % and the idle current within 8 to 12 uA} -body {
    set figures [run_deck]
    set gain_error [dict get $figures gain_error_pct]
    set idle [dict get $figures output_stage_ua]
    list [expr {abs($gain_error) <= 1.0}] [expr {$idle >= 8.0 && $idle <= 12.0}]
} -result {1 1}

cleanupTests
