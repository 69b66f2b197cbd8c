# Measurement helpers

namespace eval measure {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Accept a plain decimal number only
    # Tcl's own check also passes nan, Inf, hex and padded text, which no measured figure may carry.
    proc is_number {text} {
        variable number_pattern
        return [regexp $number_pattern $text]
    }

    proc require_number {caller label text} {
        if {![is_number $text]} {
            error "$caller: $label is not a number: $text"
        }
    }

    # Check a sampled curve before walking it
    proc require_series {caller xs ys} {
        if {[llength $xs] != [llength $ys]} {
            error "$caller: [llength $xs] x values but [llength $ys] y values"
        }
        if {[llength $xs] < 2} {
            error "$caller: fewer than 2 points"
        }
        foreach x $xs y $ys {
            require_number $caller "an x value" $x
            require_number $caller "a y value" $y
        }
        set previous [lindex $xs 0]
        foreach x [lrange $xs 1 end] {
            if {$x <= $previous} {
                error "$caller: x values not strictly increasing at $previous, $x"
            }
            set previous $x
        }
    }

    # Interpolate a checked curve, x within its range
    proc linear {xs ys x} {
        set low 0
        set high [expr {[llength $xs] - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $xs $middle] <= $x} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set x0 [lindex $xs $low]
        set x1 [lindex $xs $high]
        set y0 [lindex $ys $low]
        set y1 [lindex $ys $high]
        return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
    }

    # Collect every name = value line of an ngspice log
    proc read_values {text} {
        set values [dict create]
        foreach line [split $text \n] {
            set line [string trim $line]

            # Stop on a reported error or failed measurement
            # Convergence aids print "Warning: ... stepping failed" and may still succeed,
            # so only those notes are let through; a lost operating point ends in an Error line.
            if {[regexp {\m(?:Error|ERROR)\M} $line] || [regexp -nocase {\merror:} $line]} {
                error "ngspice reported an error: $line"
            }
            if {[regexp -nocase {\mfailed\M} $line] && ![regexp {^(?:Warning|Note):} $line]} {
                error "ngspice measurement failed: $line"
            }

            # Drop the plot prefix from the name
            if {![regexp {^(?:[A-Za-z_]\w*\.)?([A-Za-z_]\w*)\s*=\s*(.*)$} $line -> name rest]} {
                continue
            }

            # Skip memory figures
            if {[regexp {^\S+\s+(?:bytes|[kMG]i?B)[.,]?$} $rest]} {
                continue
            }

            # Keep the first figure of a .meas line
            # TRIG/TARG, AVG, MIN, MAX and the like append targ=, trig=, from=, to=, at= or with= figures.
            if {![regexp {^(\S+)(?:\s+[A-Za-z_]+=\s*\S+)*$} $rest -> value] || ![is_number $value]} {
                error "not a number in ngspice line: $line"
            }
            dict lappend values $name [expr {double($value)}]
        }
        if {[dict size $values] == 0} {
            error "no name = value lines in the ngspice output"
        }
        return $values
    }

    proc value {values name} {
        if {![dict exists $values $name]} {
            error "no value of $name in the ngspice output"
        }
        return [lindex [dict get $values $name] end]
    }

    # Read a wrdata table, one row of numbers a line
    proc read_columns {path} {
        if {![file isfile $path]} {
            error "no table file $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        set rows {}
        set width 0
        set line_number 0
        foreach line [split $text \n] {
            incr line_number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            if {$width == 0} {
                set width [llength $fields]
            } elseif {[llength $fields] != $width} {
                error "$path:$line_number: [llength $fields] fields where the first row has $width"
            }
            set row {}
            foreach field $fields {
                if {![is_number $field]} {
                    error "$path:$line_number: not a number: $field"
                }
                lappend row [expr {double($field)}]
            }
            lappend rows $row
        }
        if {[llength $rows] == 0} {
            error "empty table file $path"
        }
        return $rows
    }

    proc column {rows index} {
        if {![string is integer -strict $index] || $index < 0} {
            error "column: bad column index $index"
        }
        if {[llength $rows] == 0} {
            error "column: no rows"
        }
        set values {}
        foreach row $rows {
            if {$index >= [llength $row]} {
                error "column: index $index past the end of a row of [llength $row]"
            }
            lappend values [lindex $row $index]
        }
        return $values
    }

    proc interpolate {xs ys x} {
        require_series interpolate $xs $ys
        require_number interpolate x $x
        set first [lindex $xs 0]
        set last [lindex $xs end]
        if {$x < $first || $x > $last} {
            error "interpolate: $x outside the range $first to $last"
        }
        return [linear $xs $ys $x]
    }

    # Time from the step to the last exit from the band around the final value
    proc settling {times values t_step t_end band} {
        require_series settling $times $values
        require_number settling "step time" $t_step
        require_number settling "end time" $t_end
        require_number settling band $band
        if {$band <= 0} {
            error "settling: band must be positive, not $band"
        }
        if {$t_end <= $t_step} {
            error "settling: end time $t_end not after the step at $t_step"
        }
        set first [lindex $times 0]
        set last [lindex $times end]
        if {$t_step < $first || $t_end > $last} {
            error "settling: window $t_step to $t_end outside the record $first to $last"
        }

        set final [linear $times $values $t_end]
        set start [linear $times $values $t_step]

        # Walk back from the end to the last sample outside the band
        # The point at t_end sits on the final value, so an inside point always follows.
        set inside_time $t_end
        set inside_value $final
        set outside {}
        for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
            set time [lindex $times $index]
            if {$time >= $t_end} {
                continue
            }
            if {$time <= $t_step} {
                break
            }
            set sample [lindex $values $index]
            if {abs($sample - $final) >= $band} {
                set outside [list $time $sample]
                break
            }
            set inside_time $time
            set inside_value $sample
        }
        if {$outside eq "" && abs($start - $final) >= $band} {
            set outside [list $t_step $start]
        }
        if {$outside eq ""} {
            return 0.0
        }

        # Cross the band edge on the side of the outside sample
        lassign $outside time sample
        set edge [expr {$sample > $final ? $final + $band : $final - $band}]
        set crossing [expr {$time + ($inside_time - $time) * ($sample - $edge) / ($sample - $inside_value)}]
        return [expr {$crossing - $t_step}]
    }

    proc error_pct {model reference} {
        require_number error_pct model $model
        require_number error_pct reference $reference
        if {$reference == 0} {
            error "error_pct: reference is zero"
        }
        return [expr {100.0 * abs($model - $reference) / abs(double($reference))}]
    }

    # Harmonic distortion over the last whole periods of a uniform record
    proc thd_db {times values f0 nharm} {
        require_series thd_db $times $values
        require_number thd_db "fundamental frequency" $f0
        if {$f0 <= 0} {
            error "thd_db: fundamental frequency must be positive, not $f0"
        }
        if {![string is integer -strict $nharm] || $nharm < 2} {
            error "thd_db: harmonic count must be an integer of at least 2, not $nharm"
        }

        # Check the time grid
        set count [llength $times]
        set first [lindex $times 0]
        set step [expr {([lindex $times end] - $first) / double($count - 1)}]
        set previous $first
        foreach time [lrange $times 1 end] {
            if {abs(($time - $previous) - $step) > 1e-6 * $step} {
                error "thd_db: time grid not uniform at $previous to $time (step $step)"
            }
            set previous $time
        }
        if {$nharm * $f0 * $step >= 0.5} {
            error "thd_db: harmonic $nharm of $f0 Hz lies above the Nyquist frequency"
        }

        # Pick the most whole periods that end on the last sample and span whole samples
        # A window that is not a whole number of samples would leak the fundamental into the harmonics.
        set per_period [expr {1.0 / ($f0 * $step)}]
        set periods [expr {int(floor(($count - 1) / $per_period + 1e-9))}]
        if {$periods < 2} {
            error "thd_db: record holds fewer than 2 whole periods of $f0 Hz"
        }
        set window 0
        for {} {$periods >= 2} {incr periods -1} {
            set span [expr {$periods * $per_period}]
            set samples [expr {round($span)}]
            if {abs($span - $samples) <= 1e-6 * $span} {
                set window $samples
                break
            }
        }
        if {$window == 0} {
            error "thd_db: no whole number of periods of $f0 Hz falls on the time grid"
        }

        # Sum each harmonic over the window, endpoint excluded
        set record [lrange $values [expr {$count - 1 - $window}] end-1]
        set two_pi [expr {2.0 * acos(-1.0)}]
        set cosines {}
        set sines {}
        for {set index 0} {$index < $window} {incr index} {
            set angle [expr {$two_pi * $index / $window}]
            lappend cosines [expr {cos($angle)}]
            lappend sines [expr {sin($angle)}]
        }
        set harmonic_power 0.0
        for {set k 1} {$k <= $nharm} {incr k} {
            set real 0.0
            set imaginary 0.0
            set phase 0
            set advance [expr {($k * $periods) % $window}]
            foreach sample $record {
                set real [expr {$real + $sample * [lindex $cosines $phase]}]
                set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
                set phase [expr {($phase + $advance) % $window}]
            }
            set power [expr {$real * $real + $imaginary * $imaginary}]
            if {$k == 1} {
                set fundamental_power $power
            } else {
                set harmonic_power [expr {$harmonic_power + $power}]
            }
        }

        # Refuse a record with no fundamental
        set peak 0.0
        foreach sample $record {
            set peak [expr {max($peak, abs($sample))}]
        }
        set amplitude [expr {2.0 * sqrt($fundamental_power) / $window}]
        if {$amplitude <= 1e-12 * $peak} {
            error "thd_db: no fundamental at $f0 Hz"
        }

        # Floor the ratio at 1e-15 (-300 dB)
        # A record with exactly zero harmonic sums would otherwise return -Inf.
        set ratio [expr {max(sqrt($harmonic_power / $fundamental_power), 1e-15)}]
        return [expr {20.0 * log10($ratio)}]
    }

    # First level crossing, either direction
    proc crossing {xs ys level} {
        if {[llength $xs] != [llength $ys]} {
            error "crossing: [llength $xs] x values but [llength $ys] y values"
        }
        if {[llength $xs] < 2} {
            error "crossing: fewer than 2 points"
        }
        require_number crossing level $level
        set previous_x {}
        set previous_distance {}
        foreach x $xs y $ys {
            require_number crossing "an x value" $x
            require_number crossing "a y value" $y
            set distance [expr {$y - $level}]
            if {$distance == 0} {
                return [expr {double($x)}]
            }
            if {$previous_distance ne "" && ($previous_distance < 0) != ($distance < 0)} {
                return [expr {$previous_x + ($x - $previous_x) * $previous_distance / double($previous_distance - $distance)}]
            }
            set previous_x $x
            set previous_distance $distance
        }
        error "crossing: never crosses $level"
    }

    proc largest {values} {
        if {[llength $values] == 0} {
            error "largest: empty list"
        }
        set best [lindex $values 0]
        foreach item $values {
            require_number largest "an element" $item
            if {abs($item) > abs($best)} {
                set best $item
            }
        }
        return $best
    }
}
