#!/usr/bin/env tclsh
# Model curves for the datasheet

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
cd $root

set corners {tt ss_cold ff_hot}
set runs [file join build signoff tyrafe.sim.model spec model]
set record [file join doc records model_curves.txt]

# Draw one small PNG into doc/ from its title, axis labels, extra settings and plot terms
proc gnuplot {name title xlabel ylabel settings plots} {
    set path [file join build $name.gp]
    characterise::spit $path [join [list \
        "set terminal pngcairo size 640,400 font ',10' noenhanced" \
        "set output 'doc/$name.png'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid" \
        {*}$settings \
        "plot [join $plots {, }]"] \n]
    exec gnuplot $path
    puts "wrote doc/$name.png"
}

# Characterise every corner and sweep each range, as make linearity does
puts "running the model bench at [join $corners {, }]"
exec signoff sim signoff/tyrafe.toml model --corner [join $corners ,] >@ stdout 2>@ stderr
foreach corner $corners {
    exec tclsh model/linearity.tcl [file join $runs $corner] >@ stdout 2>@ stderr
}

# Draw the 1 V step, transistors against the model, at each corner
set plots {}
foreach corner $corners {
    foreach source {transistors model} {
        set style [expr {$source eq "model" ? "dashtype 2" : "dashtype 1"}]
        lappend plots "'[file join $runs $corner step_$source.txt]' using (\$1*1e6-40):2 with lines $style lw 2 title '$corner $source'"
    }
}
gnuplot curve_step_model "Rising 1 V step, gain 5, ADC in track: transistors (extracted blocks) and model" \
    "time from the step (us)" "OUT (V)" {"set xrange [-1:9]" "set key bottom right"} $plots

# Draw the model's incremental gain error against output level
set plots {}
foreach corner $corners {
    foreach gain {5 20} {
        set sweep [file join $runs $corner linearity sweep_gain$gain.txt]
        set rows [measure::read_columns $sweep]
        set data [file join build curve_linearity_${corner}_$gain.txt]
        set channel [open $data w]
        set previous {}
        foreach row $rows {
            lassign $row - input - output
            if {$previous ne {}} {
                lassign $previous input0 output0
                if {$output != $output0} {
                    puts $channel "[expr {0.5 * ($output + $output0)}] [expr {100.0 * (($output - $output0) / ($input - $input0) / $gain - 1)}]"
                }
            }
            set previous [list $input $output]
        }
        close $channel
        lappend plots "'$data' using 1:2 with lines title '$corner, gain $gain'"
    }
}
gnuplot curve_linearity "Incremental gain error against output level (model)" \
    "OUT (V)" "gain error (%)" {"set yrange [-0.25:0.05]" "set key bottom center"} $plots

# Run the model at each amplitude for THD at 1 kHz, gain 5, tt
set folder [file normalize [file join $runs tt]]
set card {}
foreach line [split [string trim [characterise::slurp [file join $folder parameters.txt]]] \n] {
    lappend card {*}$line
}
set work [file join $folder thd_sweep]
file mkdir $work
characterise::standalone $work
cd $work
set data [file join $root build curve_thd.txt]
set channel [open $data w]
set lines {}
foreach peak_to_peak {0.25 0.5 1.0 1.5 2.0 2.5 3.0} {
    set deck [characterise::thd_deck [file join $folder header.spice] $card [expr {$peak_to_peak / 10.0}] 1e3]
    characterise::simulate $work thd_$peak_to_peak $deck
    set rows [measure::read_columns [file join $work sine.txt]]
    set thd [measure::thd_db [measure::column $rows 0] [measure::column $rows 1] 1e3 10]
    puts $channel "$peak_to_peak $thd"
    lappend lines [format "%.2f Vpp: THD %.1f dB" $peak_to_peak $thd]
}
close $channel

# Wake the model from PD on the transistors' wake-up bench
set wake [characterise::simulate $work wake_model \
    [characterise::deck [file join $root benches curve_wake.sp] [file join $folder header.spice] {} -model $card]]
lappend lines [format "Wake-up from PD, gain 20, 50 mV input: %.2f us on the model (curve_wake bench)" [measure::value $wake wake_us]]

# Overdrive the model on the tt parameters at each supply, 500 mV either way at gain 5
foreach supply {3.0 3.3 3.6} {
    set header [file join $work header_$supply.spice]
    characterise::spit $header ".include [file join $folder header.spice]\n.param vdd=$supply\n"
    foreach input {0.5 -0.5} {
        set values [characterise::simulate $work overdrive [characterise::model_deck "TYRAFE model overdriven" \
            $header $card "dc $input" 0 {op "let out_v = v(out)" "let vddo_ua = 1e6 * i(v.xbed.vvddo)" "print out_v vddo_ua"}]]
        lappend lines [format "Overdriven at %s V, %+.2f V input, gain 5: OUT %.4f V, vddo current %.1f uA on the model" \
            $supply $input [measure::value $values out_v] [measure::value $values vddo_ua]]
    }
}
cd $root
gnuplot curve_thd "THD at 1 kHz against output amplitude, gain 5, tt (model)" \
    "OUT (Vpp)" "THD (dB)" {} [list "'$data' using 1:2 with linespoints lw 2 notitle"]

# Keep the figures behind the plots
set channel [open $record w]
puts $channel "Generated by scripts/model_curves.tcl (make plots); do not edit by hand."
puts $channel "The THD, wake-up and overdrive lines are model runs on the parameters that the model bench"
puts $channel "characterised at tt (3.3 V, 27 C) from the capacitance-only extraction of the four drawn blocks. The"
puts $channel "overdrive lines run those parameters at the supply that each names. The model bench's own output"
puts $channel "at each corner follows them.\n"
puts $channel [join $lines \n]
foreach corner $corners {
    puts $channel "\n$corner: [characterise::slurp [file join $runs $corner command.log]]"
}
close $channel
puts "wrote $record"
