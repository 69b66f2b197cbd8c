#!/usr/bin/env tclsh
# Channel waveform plot
# Runs the channel bench at tt through signoff and draws doc/channel_tt.png with gnuplot.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Run the bench
puts "running the channel bench at tt"
exec signoff sim signoff/tyrafe.toml channel --corner tt >@ stdout 2>@ stderr
set wave [file join build signoff tyrafe.sim.channel spec channel tt channel_wave.txt]
if {![file exists $wave]} {
    error "no waveform at $wave"
}

# Draw supply, PD, RANGE, OUT and the ADC samples against time
# wrdata writes a time column before every vector, so the values sit in columns 2, 4, 6, 8 and 10.
set script [file join build plot_channel.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 900,480 font ',10'
set output 'doc/channel_tt.png'
set title 'TYRAFE channel at tt, 3.3 V, 27 C (extracted blocks, channel bench)'
set xlabel 'time (us)'
set ylabel 'V'
set key outside right
set grid
plot '$wave' using (\$1*1e6):2 with lines title 'supply', \\
     '' using (\$1*1e6):4 with lines title 'PD', \\
     '' using (\$1*1e6):6 with lines title 'RANGE', \\
     '' using (\$1*1e6):8 with lines lw 2 title 'OUT', \\
     '' using (\$1*1e6):10 with lines title 'ADC sample'"
close $channel
exec gnuplot $script
puts "wrote doc/channel_tt.png"
