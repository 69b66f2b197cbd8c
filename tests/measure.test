# Measurement helper tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model measure.tcl]

namespace eval measure_test {
    variable cases [file join $::root tests cases]
    variable two_pi [expr {2.0 * acos(-1.0)}]

    proc case_path {name} {
        variable cases
        return [file join $cases $name]
    }

    proc read_case {name} {
        set channel [open [case_path $name] r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc near {value expected tolerance} {
        return [expr {abs($value / $expected - 1.0) < $tolerance}]
    }

    proc within {value expected tolerance} {
        return [expr {abs($value - $expected) < $tolerance}]
    }

    # Sample an expression of t on a uniform grid, return times and values
    proc sample {first step count body} {
        set lambda [list t [list expr $body]]
        set times {}
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            set time [expr {$first + $index * $step}]
            lappend times $time
            lappend values [apply $lambda $time]
        }
        return [list $times $values]
    }

    # Sample a sine record of a given number of periods for the distortion tests
    proc periodic {per_period periods body} {
        variable two_pi
        set count [expr {int(round($per_period * $periods)) + 1}]
        return [sample 0.0 [expr {1e-3 / $per_period}] $count \
            [string map [list W [expr {$two_pi * 1e3}]] $body]]
    }
}

# ngspice output parsing

test values-meas-figures {a .meas line gives its first figure, not targ, trig, at or from} -body {
    set values [measure::read_values [measure_test::read_case measure_settle_log.txt]]
    list [measure::value $values rise_final] [measure::value $values rise_max] \
        [measure::value $values rise_swing] [measure::value $values tdiff]
} -result {1.000213 1.0041 0.99864 0.001}

test values-plot-prefix-dropped {a plot prefix is dropped and repeated names keep their order} -body {
    set values [measure::read_values [measure_test::read_case measure_settle_log.txt]]
    dict get $values settling_us
} -result {1.62 1.71}

test values-memory-line-skipped {a memory figure in bytes is not read as a value} -body {
    set values [measure::read_values [measure_test::read_case measure_settle_log.txt]]
    lsort [dict keys $values]
} -result {rise_exit rise_final rise_max rise_swing settling_us tdiff}

test values-number-forms {ngspice exponent, integer and plain forms all parse} -body {
    set values [measure::read_values "  gain = 1.234560e-05\nconst.offset = -3\nswing=4.5e+00\n"]
    list [measure::value $values gain] [measure::value $values offset] [measure::value $values swing]
} -result {1.23456e-5 -3.0 4.5}

test values-gmin-warning-passes {a failed gmin stepping warning that recovered is not an error} -body {
    set values [measure::read_values "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\ngain = 2"]
    measure::value $values gain
} -result 2.0

test values-nan-fails {a nan value fails and names its line} -body {
    measure::read_values "gain = 1\noffset = nan\n"
} -returnCodes error -result {not a number in ngspice line: offset = nan}

test values-garbled-number-fails {a value such as 1.2.3 fails} -body {
    measure::read_values "gain = 1.2.3"
} -returnCodes error -result {not a number in ngspice line: gain = 1.2.3}

test values-unit-text-fails {a value followed by text other than a memory unit fails} -body {
    measure::read_values "gain = 12 volts"
} -returnCodes error -result {not a number in ngspice line: gain = 12 volts}

test values-failed-meas-fails {a measurement printed as failed fails} -body {
    measure::read_values "rise_final = 1.0\nrise_exit = failed\n"
} -returnCodes error -result {ngspice measurement failed: rise_exit = failed}

test values-measure-failed-note-fails {the measure failed note of a control-block meas fails} -body {
    measure::read_values "rise_final = 1.0\n\tmeasure 'rise_exit'  failed\n"
} -returnCodes error -result {ngspice measurement failed: measure 'rise_exit'  failed}

test values-error-line-fails {an Error line fails even among good values} -body {
    measure::read_values "rise_final = 1.0\nError: measure  rise_exit  WHEN(WHEN) : out of interval\nsettling_us = 2"
} -returnCodes error -match glob -result {ngspice reported an error: Error: measure  rise_exit *}

test values-lowercase-error-fails {a lowercase error: line fails} -body {
    measure::read_values "gain = 1\nerror: no such vector v(out)"
} -returnCodes error -result {ngspice reported an error: error: no such vector v(out)}

test values-error-in-name-passes {a name that contains error is not an error line} -body {
    measure::value [measure::read_values "gain_error_pct = 0.25"] gain_error_pct
} -result 0.25

test values-empty-output-fails {output without any value line fails} -body {
    measure::read_values "Circuit: * tyrafe\nTotal analysis time (seconds) = 0.4\n"
} -returnCodes error -result {no name = value lines in the ngspice output}

test value-last-of-two {the later of two printed values is returned} -body {
    list [measure::value [measure::read_values "settling_us = 1\nsettling_us = 2"] settling_us] \
        [measure::value [measure::read_values "settling_us = 2\nsettling_us = 1"] settling_us]
} -result {2.0 1.0}

test value-missing-name-fails {a name that was never printed fails and is named} -body {
    measure::value [measure::read_values "gain = 1"] offset_mv
} -returnCodes error -result {no value of offset_mv in the ngspice output}

# Datasheet curve logs, as scripts/curves.tcl reads them
# curves_step_run.log is the run log of the curve_step bench at tt on the schematic core.

test values-curve-step-log {the captured curve_step log gives the figures that the curves read} -body {
    set values [measure::read_values [measure_test::read_case curves_step_run.log]]
    lmap name {rise_final fall_final rise_settling_us fall_settling_us settling_us discard_conversions} {
        measure::value $values $name
    }
} -result {2.149439 1.150492 21.27171 21.1838 21.27171 2.0}

test values-curve-post-log-last {a figure that the post step prints again is taken from the later log} -body {
    set run [measure_test::read_case curves_step_run.log]
    list [measure::value [measure::read_values "$run\nsettling_us = 30.5\n"] settling_us] \
        [measure::value [measure::read_values "settling_us = 30.5\n$run"] settling_us]
} -result {30.5 21.27171}

test values-curve-log-garbled {a garbled figure in a curve log fails} -body {
    set run [measure_test::read_case curves_step_run.log]
    measure::read_values [string map {"rise_settling_us = 2.1271710000e+01" "rise_settling_us = 2.12717.10000e+01"} $run]
} -returnCodes error -result {not a number in ngspice line: rise_settling_us = 2.12717.10000e+01}

test values-curve-log-cut {a curve log cut before its print line has no settling figure} -body {
    set run [measure_test::read_case curves_step_run.log]
    measure::value [measure::read_values [string range $run 0 [string first rise_step_v $run]-1]] settling_us
} -returnCodes error -result {no value of settling_us in the ngspice output}

test values-curve-post-failed {a post step that reports a failure fails the figures of its run} -body {
    set run [measure_test::read_case curves_step_run.log]
    measure::read_values "$run\nnoise sum failed: no noise switches in the run log\n"
} -returnCodes error -result {ngspice measurement failed: noise sum failed: no noise switches in the run log}

# wrdata tables

test columns-wrdata-table {a wrdata table reads as rows of doubles} -body {
    set rows [measure::read_columns [measure_test::case_path measure_wrdata.txt]]
    list [llength $rows] [lindex $rows 2]
} -result {4 {2e-8 1.798 2e-8 0.1}}

test column-picks-index {a column index picks that column, not its neighbour} -body {
    set rows [measure::read_columns [measure_test::case_path measure_wrdata.txt]]
    list [measure::column $rows 1] [measure::column $rows 3]
} -result {{1.8 1.7995 1.798 1.7955} {-0.1 -0.1 0.1 0.1}}

test column-out-of-range-fails {a column past the end of the rows fails} -body {
    measure::column [measure::read_columns [measure_test::case_path measure_wrdata.txt]] 4
} -returnCodes error -result {column: index 4 past the end of a row of 4}

test columns-missing-file-fails {a missing table fails} -body {
    measure::read_columns [measure_test::case_path measure_no_such_table.txt]
} -returnCodes error -match glob -result {no table file *measure_no_such_table.txt}

test columns-empty-file-fails {an empty table fails} -body {
    measure::read_columns [measure_test::case_path measure_empty.txt]
} -returnCodes error -match glob -result {empty table file *measure_empty.txt}

test columns-ragged-row-fails {a row with another column count fails} -body {
    measure::read_columns [measure_test::case_path measure_ragged.txt]
} -returnCodes error -match glob -result {*measure_ragged.txt:3: 1 fields where the first row has 2}

test columns-non-number-fails {a non-numeric field fails} -body {
    measure::read_columns [measure_test::case_path measure_garbled.txt]
} -returnCodes error -match glob -result {*measure_garbled.txt:2: not a number: nan}

# Interpolation

test interpolate-known-line {values between samples follow each segment's own slope} -body {
    set xs {0 1 3}
    set ys {0 10 -10}
    list [measure::interpolate $xs $ys 0.5] [measure::interpolate $xs $ys 2] [measure::interpolate $xs $ys 2.5]
} -result {5.0 0.0 -5.0}

test interpolate-endpoints {the first and last samples are inside the range} -body {
    list [measure::interpolate {1 2} {4 6} 1] [measure::interpolate {1 2} {4 6} 2]
} -result {4.0 6.0}

test interpolate-below-range-fails {no extrapolation below the first sample} -body {
    measure::interpolate {1 2} {4 6} 0.999
} -returnCodes error -result {interpolate: 0.999 outside the range 1 to 2}

test interpolate-above-range-fails {no extrapolation above the last sample} -body {
    measure::interpolate {1 2} {4 6} 2.001
} -returnCodes error -result {interpolate: 2.001 outside the range 1 to 2}

test interpolate-not-increasing-fails {a repeated x value fails} -body {
    measure::interpolate {0 1 1 2} {0 1 2 3} 1.5
} -returnCodes error -result {interpolate: x values not strictly increasing at 1, 1}

test interpolate-length-mismatch-fails {lists of different lengths fail} -body {
    measure::interpolate {0 1 2} {0 1} 0.5
} -returnCodes error -result {interpolate: 3 x values but 2 y values}

test interpolate-one-point-fails {a single point fails} -body {
    measure::interpolate {0} {1} 0
} -returnCodes error -result {interpolate: fewer than 2 points}

# Settling time

# First-order steps of 1 us time constant, starting at 2 us, read 20 time constants later
set tau 1e-6
set rise [measure_test::sample 0.0 1e-8 2501 {$t < 2e-6 ? 0.0 : 1.0 - exp(-($t - 2e-6) / 1e-6)}]
set fall [measure_test::sample 0.0 1e-8 2501 {$t < 2e-6 ? 1.0 : exp(-($t - 2e-6) / 1e-6)}]

test settling-rising-exponential {a rising first-order step settles to 1e-3 in tau ln 1000} -body {
    measure_test::near [measure::settling {*}$rise 2e-6 22e-6 1e-3] [expr {$tau * log(1000.0)}] 0.005
} -result 1

test settling-falling-exponential {a falling first-order step settles to 1e-3 in tau ln 1000} -body {
    measure_test::near [measure::settling {*}$fall 2e-6 22e-6 1e-3] [expr {$tau * log(1000.0)}] 0.005
} -result 1

test settling-wider-band {a band twice as wide settles in tau ln 500} -body {
    measure_test::near [measure::settling {*}$rise 2e-6 22e-6 2e-3] [expr {$tau * log(500.0)}] 0.005
} -result 1

# Damped ring of unit period from t = 1, whose last peak above the band is the one near 6
# The band is set to two thirds of that peak, so the next peak stays inside it.
set ring_band [expr {exp(-5.0) / 1.5}]
set ring [measure_test::sample 0.0 0.005 2801 {$t < 1.0 ? 0.0 : 1.0 - exp(-($t - 1.0)) * cos(6.283185307179586 * ($t - 1.0))}]
proc measure_test::ring_error {u} {
    set final [expr {1.0 - exp(-12.0) * cos($::measure_test::two_pi * 12.0)}]
    return [expr {abs(1.0 - exp(-$u) * cos($::measure_test::two_pi * $u) - $final) - $::ring_band}]
}
set low 5.0
set high 5.25
for {set step 0} {$step < 60} {incr step} {
    set middle [expr {($low + $high) / 2.0}]
    if {[measure_test::ring_error $middle] > 0} {set low $middle} else {set high $middle}
}
set ring_exit $low

test settling-damped-ring {a damped ring settles at its last exit from the band} -body {
    measure_test::near [measure::settling {*}$ring 1.0 13.0 $ring_band] $ring_exit 0.001
} -result 1

# Constructed records with a step at t = 1 and a final value of 1, band 0.01
test settling-late-small-excursion {a small late excursion counts over a large early one} -body {
    measure::settling {0 1 2 3 4 5 6 7 8 9 10} {0 0 1.5 1 1 1.02 1 1 1 1 1} 1 10 0.01
} -result 4.5

test settling-late-large-excursion {a large late excursion counts over a small early one} -body {
    measure::settling {0 1 2 3 4 5 6 7 8 9 10} {0 0 1.02 1 1 1.5 1 1 1 1 1} 1 10 0.01
} -result 4.98

test settling-late-undershoot {an undershoot leaves through the lower band edge} -body {
    measure_test::within [measure::settling {0 1 2 3 4 5 6 7 8 9 10} {0 0 1.5 1 1 0.97 1 1 1 1 1} 1 10 0.01] [expr {4.0 + 2.0 / 3.0}] 1e-9
} -result 1

test settling-excursion-before-step-ignored {an excursion before the step does not count} -body {
    measure::settling {0 1 2 3 4 5 6} {5 1 1.005 1 1 1 1} 1 6 0.01
} -result 0.0

test settling-inside-band {a signal that never leaves the band settles in 0} -body {
    measure::settling {0 1 2 3 4} {1 1.004 0.996 1.002 1} 0 4 0.01
} -result 0.0

test settling-step-outside-record-fails {a step time before the record fails} -body {
    measure::settling {0 1 2 3} {0 1 1 1} -0.5 3 0.01
} -returnCodes error -result {settling: window -0.5 to 3 outside the record 0 to 3}

test settling-end-outside-record-fails {an end time after the record fails} -body {
    measure::settling {0 1 2 3} {0 1 1 1} 0 3.5 0.01
} -returnCodes error -result {settling: window 0 to 3.5 outside the record 0 to 3}

test settling-end-before-step-fails {an end time at or before the step fails} -body {
    measure::settling {0 1 2 3} {0 1 1 1} 2 2 0.01
} -returnCodes error -result {settling: end time 2 not after the step at 2}

test settling-zero-band-fails {a zero band fails} -body {
    measure::settling {0 1 2 3} {0 1 1 1} 0 3 0
} -returnCodes error -result {settling: band must be positive, not 0}

test settling-garbled-sample-fails {a nan sample fails} -body {
    measure::settling {0 1 2 3} {0 nan 1 1} 0 3 0.01
} -returnCodes error -result {settling: a y value is not a number: nan}

# Harmonic distortion of 1 kHz records, 64 samples a period

test thd-second-harmonic {a 1% second harmonic gives -40 dB} -body {
    set record [measure_test::periodic 64 4 {sin(W * $t) + 0.01 * sin(2 * W * $t)}]
    measure_test::within [measure::thd_db {*}$record 1e3 5] -40.0 0.1
} -result 1

test thd-third-and-fifth {1% third and 0.1% fifth harmonics give the analytic sum} -body {
    set record [measure_test::periodic 64 4 {sin(W * $t) + 0.01 * sin(3 * W * $t) + 0.001 * sin(5 * W * $t)}]
    measure_test::within [measure::thd_db {*}$record 1e3 5] [expr {10.0 * log10(1e-4 + 1e-6)}] 0.005
} -result 1

test thd-harmonic-count {harmonics above nharm are left out of the sum} -body {
    set record [measure_test::periodic 64 4 {sin(W * $t) + 0.01 * sin(3 * W * $t) + 0.001 * sin(5 * W * $t)}]
    measure_test::within [measure::thd_db {*}$record 1e3 4] -40.0 0.005
} -result 1

test thd-pure-sine {a pure sine lies below -100 dB} -body {
    set record [measure_test::periodic 64 4 {sin(W * $t)}]
    expr {[measure::thd_db {*}$record 1e3 5] < -100.0}
} -result 1

test thd-offset-and-phase {a DC offset and the harmonic's phase do not change the figure} -body {
    set record [measure_test::periodic 64 4 {0.7 + sin(W * $t + 0.3) + 0.01 * cos(2 * W * $t)}]
    measure_test::within [measure::thd_db {*}$record 1e3 5] -40.0 0.005
} -result 1

test thd-last-periods {the first half period before the last four whole periods is left out} -body {
    set record [measure_test::periodic 64 4.5 {$t < 0.5e-3 ? 5.0 : sin(W * $t) + 0.01 * sin(2 * W * $t)}]
    measure_test::within [measure::thd_db {*}$record 1e3 5] -40.0 0.005
} -result 1

test thd-last-periods-end {a disturbance in the last half period is inside the window} -body {
    set record [measure_test::periodic 64 4.5 {$t > 4e-3 ? 5.0 : sin(W * $t) + 0.01 * sin(2 * W * $t)}]
    expr {[measure::thd_db {*}$record 1e3 5] > -30.0}
} -result 1

test thd-non-uniform-grid-fails {a record with one shifted sample fails} -body {
    lassign [measure_test::periodic 64 4 {sin(W * $t)}] times values
    lset times 100 [expr {[lindex $times 100] + 1e-3 / 64 * 1e-3}]
    measure::thd_db $times $values 1e3 5
} -returnCodes error -match glob -result {thd_db: time grid not uniform at *}

test thd-short-record-fails {a record of 1.9 periods fails} -body {
    measure::thd_db {*}[measure_test::periodic 64 1.9 {sin(W * $t)}] 1e3 5
} -returnCodes error -result {thd_db: record holds fewer than 2 whole periods of 1e3 Hz}

test thd-off-grid-period-fails {a period that does not fall on the grid fails} -body {
    measure::thd_db {*}[measure_test::periodic 100.3 2.5 {sin(W * $t)}] 1e3 5
} -returnCodes error -result {thd_db: no whole number of periods of 1e3 Hz falls on the time grid}

test thd-one-harmonic-fails {a harmonic count below 2 fails} -body {
    measure::thd_db {*}[measure_test::periodic 64 4 {sin(W * $t)}] 1e3 1
} -returnCodes error -result {thd_db: harmonic count must be an integer of at least 2, not 1}

test thd-no-fundamental-fails {a record without the fundamental fails} -body {
    measure::thd_db {*}[measure_test::periodic 64 4 {0.9 + 0.01 * sin(2 * W * $t)}] 1e3 5
} -returnCodes error -result {thd_db: no fundamental at 1e3 Hz}

test thd-above-nyquist-fails {a harmonic above half the sample rate fails} -body {
    measure::thd_db {*}[measure_test::periodic 64 4 {sin(W * $t)}] 1e3 32
} -returnCodes error -result {thd_db: harmonic 32 of 1e3 Hz lies above the Nyquist frequency}

# Level crossings

test crossing-interpolated {a crossing between samples is interpolated} -body {
    measure::crossing {0 1 2} {0 2 4} 3
} -result 1.5

test crossing-first-rising {the first of a rising and a falling crossing is returned} -body {
    measure::crossing {0 1 2} {0 2 0} 1
} -result 0.5

test crossing-first-falling {the first of a falling and a rising crossing is returned} -body {
    measure::crossing {0 1 2} {2 0 2} 1.5
} -result 0.25

test crossing-one-pole-unity-gain {a one-pole response of 80 dB at DC and a 1 kHz pole crosses 0 dB near 10 MHz} -body {
    set decades {}
    set gains {}
    for {set index 0} {$index <= 160} {incr index} {
        set decade [expr {$index / 20.0}]
        lappend decades $decade
        lappend gains [expr {20.0 * log10(1e4 / sqrt(1.0 + (10.0 ** $decade / 1e3) ** 2))}]
    }
    measure_test::within [measure::crossing $decades $gains 0.0] [expr {log10(1e3 * sqrt(1e8 - 1.0))}] 1e-4
} -result 1

test crossing-never-fails {a curve that never reaches the level fails} -body {
    measure::crossing {0 1 2} {0 2 4} 5
} -returnCodes error -result {crossing: never crosses 5}

test crossing-length-mismatch-fails {lists of different lengths fail} -body {
    measure::crossing {0 1 2} {0 2} 1
} -returnCodes error -result {crossing: 3 x values but 2 y values}

test crossing-garbled-fails {a non-numeric sample fails} -body {
    measure::crossing {0 1 2} {0 -nan 4} 1
} -returnCodes error -result {crossing: a y value is not a number: -nan}

# Relative error

test error-pct-known {5% above and below the reference both give 5} -body {
    list [measure_test::within [measure::error_pct 1.05 1.0] 5.0 1e-9] \
        [measure_test::within [measure::error_pct 0.95 1.0] 5.0 1e-9]
} -result {1 1}

test error-pct-reference-order {the reference is the denominator} -body {
    list [measure::error_pct 2 1] [measure::error_pct 1 2]
} -result {100.0 50.0}

test error-pct-negative-reference {a negative reference still gives a magnitude} -body {
    measure_test::within [measure::error_pct -2.1 -2.0] 5.0 1e-9
} -result 1

test error-pct-zero-reference-fails {a zero reference fails} -body {
    measure::error_pct 0.1 0.0
} -returnCodes error -result {error_pct: reference is zero}

test error-pct-non-number-fails {a nan model value fails} -body {
    measure::error_pct nan 1.0
} -returnCodes error -result {error_pct: model is not a number: nan}

# Largest magnitude

test largest-keeps-sign {the largest magnitude keeps its sign} -body {
    measure::largest {1 -5 3}
} -result -5

test largest-both-orders {the pick does not depend on the order or the sign} -body {
    list [measure::largest {-2 1.5}] [measure::largest {1.5 -2}] \
        [measure::largest {2 -1.5}] [measure::largest {-1.5 2}]
} -result {-2 -2 2 2}

test largest-empty-fails {an empty list fails} -body {
    measure::largest {}
} -returnCodes error -result {largest: empty list}

test largest-non-number-fails {a non-numeric element fails} -body {
    measure::largest {1 failed 3}
} -returnCodes error -result {largest: an element is not a number: failed}

cleanupTests
