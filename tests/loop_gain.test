# Loop-gain measurement tests
# The control block of the loop bench runs unchanged on a loop whose answer is known.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Take the .control block out of a deck
proc control_block {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no control block in $path"
    }
    return $block
}

# Run a circuit with the loop bench's control block, return its printed figures
proc run_loop {circuit} {
    set work [file join [pwd] build loop_gain_test]
    file mkdir $work
    set deck [file join $work deck.sp]
    set channel [open $deck w]
    puts $channel "* loop-gain test deck\n$circuit\n[control_block [file join $::root benches loop.sp]]\n.end"
    close $channel
    puts "running ngspice on $deck"

    # Run in the work folder, so that the data the control block writes stays there
    set here [pwd]
    cd $work
    catch {exec ngspice -b $deck 2>@1} output
    cd $here
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)$} $output] {
        dict set figures $name $value
    }
    foreach name {crossover_hz phase_margin_deg dc_loop_gain_db} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "no $name from the loop bench's control block"
        }
    }
    return $figures
}

proc read_case {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Analytic answer of the two-pole case
set gain0 [expr {1000.0 * 10e3 / 11e3}]
proc magnitude {f} {
    expr {$::gain0 / sqrt((1 + ($f / 1e3) ** 2) * (1 + ($f / 1e6) ** 2))}
}
set low 1e3
set high 1e8
for {set step 0} {$step < 200} {incr step} {
    set middle [expr {sqrt($low * $high)}]
    if {[magnitude $middle] > 1.0} {set low $middle} else {set high $middle}
}
set crossover $low
set margin [expr {180.0 - (atan($crossover / 1e3) + atan($crossover / 1e6)) * 180.0 / acos(-1)}]

set two_pole [run_loop [read_case loop_two_pole.sp]]

test two-pole-crossover {the crossover lies where |T| = 1} -body {
    expr {abs([dict get $two_pole crossover_hz] / $crossover - 1) < 0.01}
} -result 1

test two-pole-margin {the phase margin matches the analytic figure within 0.5 deg} -body {
    expr {abs([dict get $two_pole phase_margin_deg] - $margin) < 0.5}
} -result 1

test two-pole-dc-gain {the loading of both sides is in the loop gain} -body {
    expr {abs([dict get $two_pole dc_loop_gain_db] - 20 * log10($gain0)) < 0.05}
} -result 1

test reversed-probe-fails {a probe turned round reads no crossover} -body {
    set reversed [string map {"vinject loop_return out" "vinject out loop_return"} [read_case loop_two_pole.sp]]
    run_loop $reversed
} -returnCodes error -match glob -result {no * from the loop bench's control block}

test positive-feedback-caught {a loop with the wrong sign does not read as 55 deg or more} -body {
    set positive [string map {"loop_return 0 -1000" "loop_return 0 1000"} [read_case loop_two_pole.sp]]
    if {[catch {run_loop $positive} figures]} {
        return low
    }
    expr {[dict get $figures phase_margin_deg] < 55 ? "low" : "high"}
} -result low

test missing-deck-fails {a bench without a control block fails} -body {
    control_block [file join $root tests cases loop_two_pole.sp]
} -returnCodes error -match glob -result {no control block in *}

cleanupTests
