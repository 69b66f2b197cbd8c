# Noise-sum helper tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise_sum.tcl]

proc read_case {name} {
    return [noise::read_file [file join $::root tests cases $name]]
}

# Divider of two 10.17 kohm units at 300.15 K over 9999 Hz, referred to its input
# The known answer is 2 * sqrt(4kT * R/2 * B).
set unit_ohm 10166.5
set kelvin 300.15
set band_hz 9999.0
set divider_v [expr {2.0 * sqrt(4.0 * 1.380649e-23 * $kelvin * $unit_ohm / 2.0 * $band_hz)}]
set switch_v2 [expr {4.0 * 1.380649e-23 * $kelvin * 1000.0 * $band_hz}]

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) < $tolerance}]
}

test divider-known-answer {the divider without its switch sums to the analytic figure} -body {
    set text [read_case noise_switch_totals.txt]
    set kept [join [lsearch -all -inline -not [split $text \n] *xswitch*] \n]
    near [noise::input_total [noise::parse_totals $kept] {} 0 $kelvin $band_hz] $divider_v 0.005
} -result 1

test switch-replaced {the on switch's nan channel noise becomes 4kT times its resistance} -body {
    set totals [noise::parse_totals [read_case noise_switch_totals.txt]]
    set expected [expr {sqrt($divider_v * $divider_v + $switch_v2)}]
    near [noise::input_total $totals {xswitch} 1000.0 $kelvin $band_hz] $expected 0.005
} -result 1

test switch-not-doubled {a factor of 2 in the switch share is caught} -body {
    set totals [noise::parse_totals [read_case noise_switch_totals.txt]]
    set wrong [expr {sqrt($divider_v * $divider_v + 2.0 * $switch_v2)}]
    near [noise::input_total $totals {xswitch} 1000.0 $kelvin $band_hz] $wrong 0.005
} -result 0

test not-a-plain-sum {terms add as squares, not as values} -body {
    set totals [noise::parse_totals "inoise_total_r.a = 3e-6\ninoise_total_r.b = 4e-6"]
    near [noise::input_total $totals {} 0 $kelvin $band_hz] 5e-6 1e-9
} -result 1

test order-free {the sum does not depend on the order of the lines} -body {
    set forward [noise::parse_totals "inoise_total_r.a = 1e-6\ninoise_total_r.b = 7e-6"]
    set backward [noise::parse_totals "inoise_total_r.b = 7e-6\ninoise_total_r.a = 1e-6"]
    expr {[noise::input_total $forward {} 0 $kelvin $band_hz] == [noise::input_total $backward {} 0 $kelvin $band_hz]}
} -result 1

test negative-term-fails {a negative term from any other device fails} -body {
    noise::input_total [noise::parse_totals "inoise_total_r.a = 1e-6\ninoise_total_r.b = -2e-6"] {} 0 $kelvin $band_hz
} -returnCodes error -result {negative noise from inoise_total_r.b}

test nan-without-switch-fails {the switch's nan fails when it is not named as an on switch} -body {
    noise::input_total [noise::parse_totals [read_case noise_switch_totals.txt]] {} 0 $kelvin $band_hz
} -returnCodes error -match glob -result {negative noise from *xswitch*}

test unknown-switch-fails {a named switch with no channel term fails} -body {
    noise::input_total [noise::parse_totals "inoise_total_r.a = 1e-6"] {xmissing} 1000.0 $kelvin $band_hz
} -returnCodes error -result {no channel noise term found for the switches xmissing}

test garbled-line-fails {an unparsed line fails} -body {
    noise::parse_totals "inoise_total_r.a = 1e-6\nsomething went wrong"
} -returnCodes error -result {unparsed noise line: something went wrong}

test garbled-value-fails {an unparsed value fails} -body {
    noise::parse_totals "inoise_total_r.a = 1e-6x"
} -returnCodes error -result {unparsed noise value for inoise_total_r.a: 1e-6x}

test empty-input-fails {an empty totals file fails} -body {
    noise::parse_totals "\n* header only\n"
} -returnCodes error -result {no noise totals found}

test missing-log-figure-fails {a run log without the switch resistance fails} -body {
    noise::log_value "noise_kelvin = 300.15\n" switch_ohm
} -returnCodes error -result {no switch_ohm in the run log}

test missing-folder-fails {the post step fails on a folder with no run} -body {
    noise::main [file join $root tests cases no_such_run]
} -returnCodes error -match glob -result {couldn't open *}

test block-path {a block path replaces the channel noise of every MOSFET in it, and only that} -body {
    set totals [noise::parse_totals [join {
        "inoise_total.m.xgates.x0.msky130_fd_pr__nfet_g5v0d10v5.id = 3e-6"
        "inoise_total.m.xgates.x1.msky130_fd_pr__pfet_g5v0d10v5.id = -nan"
        "inoise_total.m.xgates.x1.msky130_fd_pr__pfet_g5v0d10v5.1overf = 4e-6"
        "inoise_total.m.xstring.x2.msky130_fd_pr__nfet_g5v0d10v5.id = 12e-6"
    } \n]]
    set switch_v [expr {sqrt(4.0 * 1.380649e-23 * 300.0 * 1000.0 * 10000.0)}]
    set expected [expr {sqrt(16e-12 + 144e-12 + $switch_v * $switch_v)}]
    near [noise::input_total $totals {xgates} 1000.0 300.0 10000.0] $expected 0.001
} -result 1

cleanupTests
