# Wiring helper tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts net_wiring.tcl]

proc case_pairs {} {
    set handle [open [file join $::root tests cases wiring_three_nets.spice]]
    set text [read $handle]
    close $handle
    return [wiring::parse $text]
}

proc rounded {value} {
    return [format %.3f $value]
}

test net-total {a net sums every coupling, both directions of one pair included} -body {
    rounded [lindex [wiring::net [case_pairs] a] 0]
} -result 8.000

test net-total-other {the other end of the same pairs sums on its own} -body {
    rounded [lindex [wiring::net [case_pairs] b] 0]
} -result 7.500

test largest-first {couplings come largest first} -body {
    lmap coupling [lindex [wiring::net [case_pairs] a] 1] {lindex $coupling 0}
} -result {c b}

test largest-first-reversed {the order follows the value, not the netlist} -body {
    lmap coupling [lindex [wiring::net [case_pairs] b] 1] {lindex $coupling 0}
} -result {vss a}

test femtofarads {a factor of 1000 in the unit is caught} -body {
    expr {[lindex [wiring::net [case_pairs] c] 0] == 5.0}
} -result 1

test missing-net {a net with no capacitance fails} -body {
    wiring::net [case_pairs] inn
} -returnCodes error -match glob -result {net inn has no wiring*}

test garbled-value {a value with a unit suffix fails} -body {
    wiring::parse "Cw0 a b 0.25f"
} -returnCodes error -match glob -result {unparsed capacitance*}

test garbled-line {a capacitor line with a missing field fails} -body {
    wiring::parse "Cw0 a 2e-15"
} -returnCodes error -match glob -result {unparsed netlist line*}

test no-capacitors {a netlist with no capacitors fails} -body {
    wiring::parse "* empty\n.subckt block a b\n.ends block"
} -returnCodes error -result {no capacitors found}

test missing-file {a missing netlist fails} -body {
    wiring::report [file join $::root tests cases no_such.spice] a
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
