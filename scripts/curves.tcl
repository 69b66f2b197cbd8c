#!/usr/bin/env tclsh
# Datasheet curves and ADC user figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model measure.tcl]
cd $root

set config scripts/curves.toml
set stash [file join build curves]
set record [file join doc records curves.txt]
set source "extracted blocks"
set corners {tt ss_cold ff_hot}
set started [clock seconds]

file delete -force $stash
file mkdir $stash
set runs {}
set failures {}

# Run one bench and keep its data before the next run of it empties the folder
proc simulate {bench corner {options {}}} {
    global config stash runs failures
    set command [list signoff sim {*}$options $config $bench --corner $corner]
    puts "curves: \[[expr {[llength $runs] + 1}]\] $command"
    set status ok
    if {[catch {exec {*}$command 2>@1} output]} {
        set status failed
        lappend failures $command
    }
    puts $output
    lappend runs [list $command $output $status]
    if {$status ne "ok"} {
        return
    }

    set spec [file join build signoff tyrafe-curves.sim.$bench spec $bench]
    foreach folder [glob -nocomplain -directory $spec -type d *] {
        set target [file join $stash $bench [file tail $folder]]
        file mkdir $target
        foreach file [glob -nocomplain -directory $folder *.txt run.log post.log] {
            file copy -force $file $target
        }
    }
}

# Read a figure that a deck or its post step printed as "name = value"
# The post step's log follows the deck's, so a figure printed in both is taken from the post step.
proc figure {bench folder name} {
    global stash
    set path [file join $stash $bench $folder run.log]
    if {![file exists $path]} {
        error "no run log for $bench in $folder"
    }
    set text {}
    foreach log [list $path [file join $stash $bench $folder post.log]] {
        if {[file exists $log]} {
            set channel [open $log r]
            append text [read $channel] \n
            close $channel
        }
    }
    if {[catch {measure::value [measure::read_values $text] $name} value]} {
        error "$bench $folder: $value"
    }
    return $value
}

# Find a data file that a run wrote
proc data_file {bench folder name} {
    global stash
    set path [file join $stash $bench $folder $name]
    if {![file exists $path]} {
        error "no $name from $bench in $folder"
    }
    return $path
}

# Draw one PNG; a plot that cannot be drawn is a failure
proc draw {name text} {
    global stash failures
    set script [file join $stash $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,400 font ',10' noenhanced"
    puts $channel "set output 'doc/$name.png'"
    puts $channel "set grid"
    puts $channel $text
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        lappend failures "gnuplot $script: $message"
        puts "curves: doc/$name.png failed: $message"
        return
    }
    puts "curves: wrote doc/$name.png"
}

# Run the loop at three corners
foreach corner $corners {
    simulate curve_loop $corner
}

# Run the idle points two at a time, because the cores are shared
simulate curve_idle tt {-j 2 --at vdd=3.0,3.3,3.6}
simulate curve_idle tt {-j 2 --at temp=-40,27,105}

# Run the noise bench beside the density, for its 4kTR figure
simulate curve_noise tt
simulate noise tt

# Run the step, range change and wake-up at three corners
foreach bench {curve_step curve_range curve_wake} {
    foreach corner $corners {
        simulate $bench $corner
    }
}

# Run the chopped reading through the ADC at tt
simulate curve_chop tt

# Draw the loop gain at three corners
if {[catch {
    set magnitude {}
    set phase {}
    foreach corner $corners {
        set file [data_file curve_loop $corner loop_gain.txt]
        set margin [format %.1f [figure curve_loop $corner phase_margin_deg]]
        set crossover [format %.0f [expr {[figure curve_loop $corner crossover_hz] / 1e3}]]
        lappend magnitude "'$file' skip 1 using 1:2 with lines lw 2 title '$corner, $crossover kHz, $margin deg'"
        lappend phase "'$file' skip 1 using 1:3 with lines lw 2 title '$corner'"
    }
    draw curve_loop "set multiplot layout 2,1 title \"Loop gain, gain-5 range, ADC in track\\n($source, bench curve_loop)\"
set logscale x
set xrange \[10:1e8\]
set lmargin 10
set format x ''
set ylabel 'magnitude (dB)'
set ytics 40
set key top right
plot [join $magnitude {, }]
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set yrange \[-270:0\]
set ytics 90
set key bottom left
plot [join $phase {, }]
unset multiplot"
} message]} {
    lappend failures "curve_loop.png: $message"
    puts "curves: doc/curve_loop.png failed: $message"
}

# Draw the idle current against supply and temperature
if {[catch {
    set supply_data [file join $stash idle_supply.dat]
    set temperature_data [file join $stash idle_temperature.dat]
    set values {}
    set channel [open $supply_data w]
    foreach vdd {3.0 3.3 3.6} {
        set value [figure curve_idle tt_vdd_$vdd output_stage_ua]
        lappend values $value
        puts $channel "$vdd $value"
    }
    close $channel
    set channel [open $temperature_data w]
    foreach temp {-40.0 27.0 105.0} {
        set value [figure curve_idle tt_temp_$temp output_stage_ua]
        lappend values $value
        puts $channel "$temp $value"
    }
    close $channel
    set low [expr {floor([tcl::mathfunc::min {*}$values]) - 1}]
    set high [expr {ceil([tcl::mathfunc::max {*}$values]) + 1}]
    draw curve_idle "set multiplot layout 1,2 title \"Output-stage idle current at tt\\n($source, bench curve_idle)\"
set yrange \[$low:$high\]
set ylabel 'idle current (µA)'
set xlabel 'supply (V)'
set xrange \[2.95:3.65\]
set title '27 C'
plot '$supply_data' using 1:2 with linespoints lw 2 pt 7 notitle
set xlabel 'temperature (C)'
set xrange \[-50:115\]
set title '3.3 V'
plot '$temperature_data' using 1:2 with linespoints lw 2 pt 7 notitle
unset multiplot"
} message]} {
    lappend failures "curve_idle.png: $message"
    puts "curves: doc/curve_idle.png failed: $message"
}

# Draw the input noise density
if {[catch {
    set file [data_file curve_noise tt noise_density.txt]
    draw curve_noise "set title \"Input-referred noise density, gain-20 range, tt\\n($source, bench curve_noise)\"
set logscale xy
set xrange \[1:1e4\]
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'density (nV/√Hz)'
plot '$file' skip 1 using 1:2 with lines lw 2 title 'on transmission gate as the kit models it'"
} message]} {
    lappend failures "curve_noise.png: $message"
    puts "curves: doc/curve_noise.png failed: $message"
}

# Draw the gain-20 step at tt
if {[catch {
    set file [data_file curve_step tt step_out.txt]
    set rise_final [figure curve_step tt rise_final]
    set fall_final [figure curve_step tt fall_final]
    set rise [format %.1f [figure curve_step tt rise_settling_us]]
    set fall [format %.1f [figure curve_step tt fall_settling_us]]
    draw curve_step "set multiplot layout 2,1 title \"1 V step, gain-20 range, ADC in track, tt\\n($source, bench curve_step)\"
set lmargin 10
set xlabel 'time (µs)'
set ylabel 'OUT (V)'
set xrange \[30:160\]
set ytics 0.5
plot '$file' skip 1 using (\$1*1e6):2 with lines lw 2 notitle
set xlabel 'time after the step (µs)'
set ylabel 'OUT - final (mV)'
set xrange \[0:60\]
set yrange \[-5:5\]
set ytics 2
set key top right opaque
plot '$file' skip 1 using (\$1*1e6-40):(\$1 >= 40e-6 && \$1 < 100e-6 ? (\$2-$rise_final)*1e3 : 1/0) with lines lw 2 title 'rising, $rise µs', \\
     '' skip 1 using (\$1*1e6-100):(\$1 >= 100e-6 ? (\$2-$fall_final)*1e3 : 1/0) with lines lw 2 title 'falling, $fall µs', \\
     1 with lines dt 2 lc 'black' title '1 mV', -1 with lines dt 2 lc 'black' notitle
unset multiplot"
} message]} {
    lappend failures "curve_step.png: $message"
    puts "curves: doc/curve_step.png failed: $message"
}

# Draw the wake-up from PD at tt
if {[catch {
    set file [data_file curve_wake tt wake_out.txt]
    set final [figure curve_wake tt wake_final]
    # 0.1% of the final value, in mV
    set band [expr {abs($final)}]
    set wake [format %.1f [figure curve_wake tt wake_us]]
    draw curve_wake "set multiplot layout 2,1 title \"Wake-up from PD, gain-20 range, ADC in track, tt\\n($source, bench curve_wake)\"
set lmargin 10
set xlabel 'time (µs)'
set ylabel 'V'
set xrange \[0:150\]
set ytics 1
set key center right
plot '$file' skip 1 using (\$1*1e6):2 with lines lw 2 title 'OUT', \\
     '' skip 1 using (\$1*1e6):3 with lines title 'PD'
set xlabel 'time after PD falls (µs)'
set ylabel 'OUT - final (mV)'
set xrange \[0:100\]
set yrange \[[expr {-5 * $band}]:[expr {5 * $band}]\]
set ytics autofreq
set key bottom right
plot '$file' skip 1 using (\$1*1e6-50):(\$1 >= 50e-6 ? (\$2-$final)*1e3 : 1/0) with lines lw 2 title 'OUT, $wake µs', \\
     $band with lines dt 2 lc 'black' title '0.1%', -$band with lines dt 2 lc 'black' notitle
unset multiplot"
} message]} {
    lappend failures "curve_wake.png: $message"
    puts "curves: doc/curve_wake.png failed: $message"
}

# Draw the chopped reading at tt
if {[catch {
    set file [data_file curve_chop tt chop_wave.txt]
    set zero [format %.1f [figure curve_chop tt zero_average_uv]]
    set five [format %.4f [figure curve_chop tt five_average_mv]]
    draw curve_chop "set multiplot layout 2,1 title \"Chopped reading, gain-20 range, 9 mV chopped offset at INP, tt\\nkept samples dashed: 0 mV reads $zero µV, 5 mV reads $five mV\\n($source, bench curve_chop)\"
set lmargin 10
set xrange \[40:212\]
set arrow from 89.98,graph 0 to 89.98,graph 1 nohead dt 2 lc 'black'
set arrow from 129.98,graph 0 to 129.98,graph 1 nohead dt 2 lc 'black'
set arrow from 169.98,graph 0 to 169.98,graph 1 nohead dt 2 lc 'black'
set arrow from 209.98,graph 0 to 209.98,graph 1 nohead dt 2 lc 'black'
set format x ''
set ylabel 'against VREF (mV)'
set key left center opaque
plot '$file' skip 1 using (\$1*1e6):3 with lines lw 2 title 'OUT', \\
     '' skip 1 using (\$1*1e6):4 with lines title 'ADC sampling capacitor'
set format x '%g'
set xlabel 'time (µs)'
set ylabel 'CHOP (V)'
set yrange \[-0.5:4\]
set ytics 1
plot '$file' skip 1 using (\$1*1e6):2 with lines lw 2 notitle
unset multiplot"
} message]} {
    lappend failures "curve_chop.png: $message"
    puts "curves: doc/curve_chop.png failed: $message"
}

# Gather the ADC user figures
set table {}
if {[catch {
    set rows {
        {"1 V step, gain 20, slower edge" curve_step settling_us discard_conversions}
        {"RANGE 5 to 20, 50 mV input" curve_range up_settling_us up_discard_conversions}
        {"RANGE 20 to 5, 50 mV input" curve_range down_settling_us down_discard_conversions}
        {"PD falling, gain 20, 50 mV input" curve_wake wake_us wake_discard_conversions}
    }
    lappend table "| Event | [join $corners { | }] |"
    lappend table "|---[string repeat {|---} [llength $corners]]|"
    foreach row $rows {
        lassign $row event bench time count
        set cells {}
        foreach corner $corners {
            lappend cells [format "%.1f us, %d" [figure $bench $corner $time] \
                [expr {int([figure $bench $corner $count])}]]
        }
        lappend table "| $event | [join $cells { | }] |"
    }
} message]} {
    lappend failures "ADC user table: $message"
    set table [list "The ADC user table could not be made: $message"]
}
puts [join $table \n]

# Compare the kit noise with the noise bench
if {[catch {
    set kit [format %.4f [figure curve_noise tt input_noise_kit_uvrms]]
    set bench [format %.4f [figure noise tt input_noise_uvrms]]
    set noise_note "At tt the density integrates to $kit uV rms from 1 Hz to 10 kHz, and the noise bench gives $bench uV rms."
} message]} {
    lappend failures "noise comparison: $message"
    set noise_note "The noise comparison could not be made: $message"
}

# Write the record
file mkdir [file dirname $record]
set out [open $record w]
puts $out "Generated by `make plots` (scripts/curves.tcl); do not edit by hand."
puts $out "Each command below was run in turn from the project's root, and its whole output follows it. The PNGs doc/curve_*.png are drawn from the same runs."
puts $out "Source: $source. tyrafe_bias, tyrafe_input, tyrafe_output and tyrafe_feedback are simulated from the capacitance-only extraction of their layout, with estimated wire loads on the pins and, in the loop and noise benches, the wiring between the blocks as extracted from the macro."
puts $out ""
puts $out "Each settling time runs from the event to the last exit of OUT from a band about its final value, which is read just before 60 us after a step or RANGE change and 100 us after PD falls. The band is 1 mV for the 1 V step and 0.1% of the final value otherwise. The ADC's 50 pF is held in track throughout."
puts $out "The conversions to discard are ceil(t / 20 us), for an ADC period of 20 us (10 us track, 10 us convert) at any phase against the event. At most that many conversions start their track phase after the event but before OUT has settled. A conversion that is already running at the event is not counted, and its result is also wrong if the event falls in its track phase."
puts $out ""
puts $out "The noise density is the one ngspice gives. It includes the on switches (the range gate and the choppers) with their channel noise as the kit models it, and the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. The noise bench instead replaces the channel noise of every on switch with 4kT/R of its measured on-resistance, weighted by its transfer to the input. $noise_note"
puts $out ""
puts $out "ADC user figures, settling time and conversions to discard:"
puts $out ""
puts $out [join $table \n]
puts $out ""
foreach run $runs {
    lassign $run command output status
    puts $out "\$ $command"
    puts $out [string trimright $output]
    puts $out "source: $source"
    puts $out "status: $status\n"
}
set elapsed [expr {[clock seconds] - $started}]
if {[llength $failures] == 0} {
    puts $out "All [llength $runs] commands and every plot passed."
} else {
    puts $out "[llength $failures] failed:"
    foreach failure $failures {
        puts $out "  $failure"
    }
}
close $out
puts "curves: [llength $failures] failed, $record written after $elapsed s"
exit [expr {[llength $failures] > 0}]
