#!/usr/bin/env tclsh
# Datasheet from a sign-off run

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits_path signoff/tyrafe.limits.toml
    variable config_path signoff/tyrafe.toml
    variable header {row where value unit netlist}
    variable netlist_sources {layout "extracted blocks" configured "extracted blocks" schematic schematic}
    variable model_sources {
        model_agreement "model against transistors"
        model_gain_error model
        model_function model
        thd model
    }
    variable longest_parameter 80
    variable none \u2013
}

# Read a whole file as UTF-8
proc datasheet::read_file {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Take one TOML value off the front of text, as {kind value rest}
# Strings with escapes and multi-line values are refused, since the limits hold neither.
proc datasheet::toml_value {text} {
    set text [string trimleft $text]
    if {[regexp {^"([^"\\]*)"(.*)$} $text -> string rest]} {
        return [list string $string $rest]
    }
    if {[regexp {^(true|false)(?![\w.-])(.*)$} $text -> word rest]} {
        return [list bool [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([+-]?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?)(?![\w.])(.*)$} $text -> number rest]} {
        return [list number $number $rest]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne "\]"} {
            if {$rest eq ""} {
                error "unclosed array"
            }
            lassign [toml_value $rest] kind value rest
            lappend items [list $kind $value]
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne "\]"} {
                error "unclosed array"
            }
        }
        return [list array $items [string range $rest 1 end]]
    }
    if {[string index $text 0] eq "\{"} {
        set fields [dict create]
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne "\}"} {
            if {$rest eq ""} {
                error "unclosed inline table"
            }
            if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest]} {
                error "unread inline table"
            }
            lassign [toml_value $rest] kind value rest
            dict set fields $key [list $kind $value]
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne "\}"} {
                error "unclosed inline table"
            }
        }
        return [list table $fields [string range $rest 1 end]]
    }
    error "unread value: $text"
}

# Read one whole value, with nothing after it but a comment
proc datasheet::toml_line_value {text} {
    lassign [toml_value $text] kind value rest
    set rest [string trim $rest]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "unread text after the value: $rest"
    }
    return [list $kind $value]
}

# Check the kind of one parsed field and return its value
proc datasheet::field {entry key kind {default ""}} {
    if {![dict exists $entry $key]} {
        return $default
    }
    lassign [dict get $entry $key] found value
    if {$found ne $kind} {
        error "$key is a $found, not a $kind"
    }
    return $value
}

# Read the values of a list or of a single scalar
proc datasheet::scalars {entry key kinds} {
    lassign [dict get $entry $key] kind value
    set items [expr {$kind eq "array" ? $value : [list [list $kind $value]]}]
    set values {}
    foreach item $items {
        lassign $item kind value
        if {$kind ni $kinds} {
            error "$key holds a $kind"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "$key is empty"
    }
    return $values
}

# Read the [[spec]] and [[corner]] blocks of a limits file
# Lines outside those blocks are skipped. Inside them, every line must be read.
proc datasheet::parse_limits {text label {need_corners 1}} {
    set entries {spec {} corner {}}
    set block ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            set block $name
            if {$block in {spec corner}} {
                dict lappend entries $block [dict create]
            }
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]\s*(#.*)?$} $line]} {
            set block ""
            continue
        }
        if {$block ni {spec corner}} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key written]} {
            error "$label line $number: unread line in a \[\[$block\]\] block: $line"
        }
        if {[catch {toml_line_value $written} parsed]} {
            error "$label line $number: $parsed"
        }
        set list [dict get $entries $block]
        set entry [lindex $list end]
        if {[dict exists $entry $key]} {
            error "$label line $number: $key is given twice"
        }
        dict set entry $key $parsed
        lset list end $entry
        dict set entries $block $list
    }

    # Type the corners
    set corners {}
    foreach entry [dict get $entries corner] {
        if {[catch {
            set name [field $entry name string]
            set corner [dict create name $name process [field $entry process string] \
                vdd [field $entry vdd number] temp [field $entry temp number] \
                res [field $entry res string] cap [field $entry cap string]]
        } message]} {
            error "$label: corner [expr {[info exists name] ? $name : {without a name}}]: $message"
        }
        foreach key {name process vdd temp} {
            if {[dict get $corner $key] eq ""} {
                error "$label: a corner has no $key"
            }
        }
        if {[dict exists $corners $name]} {
            error "$label: corner $name is given twice"
        }
        dict set corners $name $corner
        unset name
    }

    # Type the rows
    set specs {}
    foreach entry [dict get $entries spec] {
        if {[catch {
            set name [field $entry name string]
            set spec [dict create name $name about [field $entry about string] \
                min [field $entry min number] max [field $entry max number] \
                unit [field $entry unit string] stretch [field $entry stretch bool 0] \
                samples [field $entry samples number 0] corners {} at {}]
            if {[dict exists $entry corners]} {
                dict set spec corners [scalars $entry corners string]
            }
            if {[dict exists $entry at]} {
                set at {}
                dict for {key parsed} [field $entry at table] {
                    lappend at $key [scalars [dict create $key $parsed] $key {number string}]
                }
                dict set spec at $at
            }
            set statistic [field $entry statistic string worst]
            if {$statistic ne "worst"} {
                error "the statistic $statistic is not read here, only each sample's value"
            }
        } message]} {
            error "$label: row [expr {[info exists name] ? $name : {without a name}}]: $message"
        }
        if {$name eq ""} {
            error "$label: a row has no name"
        }
        if {[dict exists $specs $name]} {
            error "$label: row $name is given twice"
        }
        # A configuration takes its corners from the limits file, which main checks its rows against
        if {$need_corners || [dict size $corners] > 0} {
            foreach corner [dict get $spec corners] {
                if {![dict exists $corners $corner]} {
                    error "$label: row $name names the corner $corner, which is not in the file"
                }
            }
        }
        dict set specs $name $spec
        unset name
    }
    if {[dict size $specs] == 0} {
        error "$label holds no \[\[spec\]\] row"
    }
    if {$need_corners && [dict size $corners] == 0} {
        error "$label holds no \[\[corner\]\]"
    }
    return [dict create specs $specs corners $corners]
}

# Split one CSV line, with quoted fields
proc datasheet::csv_fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,?)(.*)$} $rest -> quoted comma tail]} {
            lappend fields [string map {{""} {"}} $quoted]
        } elseif {[regexp {^([^,"]*)(,?)(.*)$} $rest -> plain comma tail]} {
            lappend fields $plain
        }
        if {$comma eq ""} {
            if {$tail ne ""} {
                error "unbalanced quotes"
            }
            return $fields
        }
        set rest $tail
    }
}

# Read a values.csv into a list of dicts
proc datasheet::parse_values {text label} {
    variable header
    set lines [split [string map {\r\n \n} $text] \n]
    if {[csv_fields [lindex $lines 0]] ne $header} {
        error "$label: the header is '[lindex $lines 0]', not '[join $header ,]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {csv_fields $line} fields]} {
            error "$label line $number: $fields"
        }
        if {[llength $fields] != [llength $header]} {
            error "$label line $number: [llength $fields] fields, not [llength $header]"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $value]
                || abs(double($value)) > 1.7976931348623157e308} {
            error "$label line $number: the value of $row is not a number: '$value'"
        }
        if {$row eq "" || $where eq "" || $netlist eq ""} {
            error "$label line $number: an empty row, place or netlist"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist line $number]
    }
    if {[llength $values] == 0} {
        error "$label holds no values"
    }
    return $values
}

# Split a place such as "ss_cold vdd=3.0" or "tt sample 12"
proc datasheet::parse_where {where} {
    set words [regexp -all -inline {\S+} $where]
    set corner [lindex $words 0]
    set at {}
    set sample ""
    if {![regexp {^[\w.+-]+$} $corner]} {
        error "unread place '$where'"
    }
    for {set index 1} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[regexp {^([\w.-]+)=(\S+)$} $word -> key value] && ![dict exists $at $key]} {
            dict set at $key $value
        } elseif {$word eq "sample" && $sample eq "" && [string is digit -strict [lindex $words $index+1]]} {
            incr index
            set sample [lindex $words $index]
        } else {
            error "unread place '$where'"
        }
    }
    return [dict create corner $corner at $at sample $sample]
}

# The corner that stands for typical: tt process with typical passives
proc datasheet::typical_corner {corners} {
    dict for {name corner} $corners {
        if {[dict get $corner process] eq "tt" && [dict get $corner res] in {"" typ} && [dict get $corner cap] in {"" typ}} {
            return $name
        }
    }
    return ""
}

# The corners at which a row is judged
proc datasheet::row_corners {spec corners} {
    if {[llength [dict get $spec corners]] > 0} {
        return [dict get $spec corners]
    }
    if {[dict get $spec samples] > 0} {
        set typical [typical_corner $corners]
        if {$typical eq ""} {
            error "[dict get $spec name] has samples, and no corner is typical"
        }
        return $typical
    }
    return [dict keys $corners]
}

proc datasheet::same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {double($first) == double($second)}]
    }
    return [expr {$first eq $second}]
}

# Check every value against the limits and group it under its row
proc datasheet::check_values {limits values label} {
    variable netlist_sources
    variable model_sources
    set specs [dict get $limits specs]
    set grouped [dict create]
    foreach value $values {
        set row [dict get $value row]
        set place "$label line [dict get $value line]"
        if {![dict exists $specs $row]} {
            error "$place: the limits have no row $row"
        }
        set spec [dict get $specs $row]
        if {[dict get $value unit] ne [dict get $spec unit]} {
            error "$place: $row is in '[dict get $value unit]', and the limits give '[dict get $spec unit]'"
        }
        if {[catch {parse_where [dict get $value where]} where]} {
            error "$place: $where"
        }
        set corner [dict get $where corner]
        if {$corner ni [row_corners $spec [dict get $limits corners]]} {
            error "$place: $row is not judged at the corner $corner"
        }

        # Match the conditions
        set at [dict get $where at]
        if {[lsort [dict keys $at]] ne [lsort [dict keys [dict get $spec at]]]} {
            error "$place: $row is given at '[dict get $value where]', and the limits set [expr {[dict size [dict get $spec at]] ? [dict keys [dict get $spec at]] : {no condition}}]"
        }
        dict for {key setting} $at {
            set listed 0
            foreach allowed [dict get $spec at $key] {
                if {[same $setting $allowed]} {
                    set listed 1
                    dict set at $key $allowed
                }
            }
            if {!$listed} {
                error "$place: $row has no condition $key=$setting in the limits"
            }
        }
        if {([dict get $spec samples] > 0) != ([dict get $where sample] ne "")} {
            error "$place: [expr {[dict get $spec samples] ? {a mismatch row needs its sample} : {a plain row has no sample}}]"
        }
        if {![dict exists $model_sources $row] && ![dict exists $netlist_sources [dict get $value netlist]]} {
            error "$place: unknown netlist [dict get $value netlist] for $row"
        }
        dict lappend grouped $row [dict merge $value $where [dict create at $at]]
    }
    return $grouped
}

# Shorten an about text to its first clauses
# The trailing note on the netlist is dropped, since the Source column says it from the run.
proc datasheet::parameter {spec} {
    variable longest_parameter
    set text [dict get $spec about]
    if {$text eq ""} {
        return [dict get $spec name]
    }
    set text [string trim [lindex [split $text ";"] 0]]
    regsub {\s*\([^()]*\)$} $text "" text
    set clauses [split [string map {", " \x00} $text] \x00]
    while {[llength $clauses] > 1 && [string length [join $clauses ", "]] > $longest_parameter} {
        set clauses [lrange $clauses 0 end-1]
    }
    return [join $clauses ", "]
}

proc datasheet::number {value} {
    return [format %.4g $value]
}

proc datasheet::limit {spec} {
    set low [dict get $spec min]
    set high [dict get $spec max]
    if {$low ne "" && $high ne ""} {
        return "[number $low] to [number $high]"
    } elseif {$low ne ""} {
        return "at least [number $low]"
    } elseif {$high ne ""} {
        return "at most [number $high]"
    }
    return "none"
}

# Distance inside the limits, negative outside
proc datasheet::margin {spec value} {
    set margins {}
    if {[dict get $spec min] ne ""} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict get $spec max] ne ""} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    return [expr {[llength $margins] ? [tcl::mathfunc::min {*}$margins] : 0.0}]
}

# Words for one set of conditions
proc datasheet::condition_words {at} {
    set words {}
    dict for {key value} $at {
        switch -- $key {
            gain {lappend words "gain $value"}
            vdd {lappend words "$value V"}
            temp {lappend words "$value C"}
            chop {lappend words [expr {$value ? "CHOP high" : "CHOP low"}]}
            default {lappend words "$key = $value"}
        }
    }
    return [join $words ", "]
}

# Every combination of a row's conditions, as dicts
proc datasheet::combinations {at} {
    set found [list [dict create]]
    dict for {key settings} $at {
        set next {}
        foreach partial $found {
            foreach setting $settings {
                lappend next [dict merge $partial [dict create $key $setting]]
            }
        }
        set found $next
    }
    return $found
}

# Words for the corners, samples and conditions of one line
proc datasheet::conditions {spec corners measured at samples} {
    set shown {}
    set missing {}
    foreach corner $corners {
        if {[llength $measured] == 0 || $corner in $measured} {
            lappend shown $corner
        } else {
            lappend missing $corner
        }
    }
    set text [join $shown ", "]
    if {$samples > 0} {
        append text ", $samples mismatch samples"
        if {$samples < [dict get $spec samples]} {
            append text " of [dict get $spec samples]"
        }
    }
    if {[dict size $at] > 0} {
        append text " at [condition_words $at]"
    }
    if {[llength $missing] > 0} {
        append text " (not measured at [join $missing {, }])"
    }
    return $text
}

# One table line for each row and each combination of its conditions
proc datasheet::table_lines {limits grouped} {
    variable netlist_sources
    variable model_sources
    variable none
    set typical [typical_corner [dict get $limits corners]]
    set lines {}
    dict for {name spec} [dict get $limits specs] {
        set title [parameter $spec]
        if {[dict get $spec stretch]} {
            append title " (stretch)"
        }
        set corners [row_corners $spec [dict get $limits corners]]
        set row_values [expr {[dict exists $grouped $name] ? [dict get $grouped $name] : {}}]
        foreach combination [combinations [dict get $spec at]] {
            set chosen {}
            foreach value $row_values {
                set match 1
                dict for {key setting} $combination {
                    if {[dict get $value at $key] ne $setting} {
                        set match 0
                    }
                }
                if {$match} {
                    lappend chosen $value
                }
            }
            set line [dict create row $name parameter $title limit [limit $spec] unit [dict get $spec unit]]

            # Mark what no run measured
            if {[llength $chosen] == 0} {
                dict set line conditions [conditions $spec $corners {} $combination 0]
                foreach column {min typ max} {
                    dict set line $column "not measured"
                }
                dict set line source [expr {[dict exists $model_sources $name] ? [dict get $model_sources $name] : $none}]
                lappend lines $line
                continue
            }

            # Pick least, typical and greatest
            set numbers [lmap value $chosen {dict get $value value}]
            dict set line min [number [tcl::mathfunc::min {*}$numbers]]
            dict set line max [number [tcl::mathfunc::max {*}$numbers]]
            dict set line typ $none
            if {[dict get $spec samples] == 0} {
                set nearest ""
                foreach value $chosen {
                    if {[dict get $value corner] ne $typical} {
                        continue
                    }
                    set this [dict get $value value]
                    if {$nearest eq "" || [margin $spec $this] < [margin $spec $nearest]} {
                        set nearest $this
                    }
                }
                if {$nearest ne ""} {
                    dict set line typ [number $nearest]
                }
            }
            set measured [lsort -unique [lmap value $chosen {dict get $value corner}]]
            set samples [llength [lsort -unique [lmap value $chosen {dict get $value sample}]]]
            dict set line conditions [conditions $spec $corners $measured $combination \
                [expr {[dict get $spec samples] > 0 ? $samples : 0}]]

            # Name the netlist
            if {[dict exists $model_sources $name]} {
                dict set line source [dict get $model_sources $name]
            } else {
                set netlists [lsort -unique [lmap value $chosen {dict get $value netlist}]]
                if {[llength $netlists] > 1} {
                    error "$name mixes the netlists [join $netlists {, }], so the values are not from one run"
                }
                dict set line source [dict get $netlist_sources [lindex $netlists 0]]
            }
            lappend lines $line
        }
    }
    return $lines
}

proc datasheet::cell {text} {
    return [string map {| \\|} $text]
}

# Render the lines as a Markdown table
proc datasheet::table {lines} {
    set text "| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    set stretch 0
    foreach line $lines {
        set cells [lmap column {parameter conditions min typ max limit unit source} {cell [dict get $line $column]}]
        append text "| [join $cells { | }] |\n"
        if {[string match "* (stretch)" [dict get $line parameter]]} {
            set stretch 1
        }
    }
    if {$stretch} {
        append text "\nRows marked (stretch) are goals. They are reported but do not gate sign-off.\n"
    }
    return [string trimright $text \n]
}

# Describe the corners in words, from the limits
proc datasheet::corner_words {corners} {
    set processes {tt typical ss slow ff fast sf "slow NMOS and fast PMOS" fs "fast NMOS and slow PMOS"}
    set words {}
    dict for {name corner} $corners {
        set process [dict get $corner process]
        if {![dict exists $processes $process]} {
            error "corner $name has the process $process, which has no description here"
        }
        set parts [list "[dict get $processes $process] process"]
        set res [dict get $corner res]
        set cap [dict get $corner cap]
        if {$res eq $cap && $res ni {"" typ}} {
            lappend parts "$res passives"
        } else {
            if {$res ni {"" typ}} {
                lappend parts "$res resistors"
            }
            if {$cap ni {"" typ}} {
                lappend parts "$cap capacitors"
            }
        }
        lappend parts "[dict get $corner vdd] V" "[dict get $corner temp] C"
        lappend words "$name ([join $parts {, }])"
    }
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Replace the placeholders of a template
proc datasheet::fill {template replacements} {
    foreach placeholder [lsort -unique [regexp -all -inline {@[A-Z_]+@} $template]] {
        if {![dict exists $replacements $placeholder]} {
            error "the template holds the unknown placeholder $placeholder"
        }
    }
    if {[string first @ELECTRICAL@ $template] < 0} {
        error "the template has no @ELECTRICAL@"
    }
    return [string map $replacements $template]
}

# Write the datasheet
proc datasheet::main {values_path template_path output_path {run_note ""}} {
    variable root
    variable limits_path
    variable config_path
    set limits [parse_limits [read_file [file join $root $limits_path]] $limits_path]
    puts "datasheet: [dict size [dict get $limits specs]] rows and [dict size [dict get $limits corners]] corners in $limits_path"

    # Add the configuration's own rows
    set config_text [read_file [file join $root $config_path]]
    set own [parse_limits $config_text $config_path 0]
    dict for {name spec} [dict get $own specs] {
        if {[dict exists $limits specs $name]} {
            error "$config_path gives the row $name again"
        }
        foreach corner [dict get $spec corners] {
            if {![dict exists $limits corners $corner]} {
                error "$config_path: row $name names the corner $corner, which is not in $limits_path"
            }
        }
        dict set limits specs $name $spec
    }
    puts "datasheet: [dict size [dict get $own specs]] rows of the project's own in $config_path"

    set values [parse_values [read_file $values_path] $values_path]
    set grouped [check_values $limits $values $values_path]
    puts "datasheet: [llength $values] values for [dict size $grouped] rows in $values_path"

    # Check the run note against the template
    set template [read_file $template_path]
    set run_note [string trim $run_note]
    if {[string first @RUN@ $template] >= 0 && $run_note eq ""} {
        error "the template has @RUN@, so name the run that wrote $values_path"
    }
    if {$run_note ne "" && [string first @RUN@ $template] < 0} {
        error "the template has no @RUN@ for the run note"
    }

    # Fill the template
    set lines [table_lines $limits $grouped]
    set replacements [dict create \
        @ELECTRICAL@ [table $lines] \
        @CORNERS@ [corner_words [dict get $limits corners]] \
        @RUN@ $run_note]
    set text "<!-- Generated by scripts/datasheet.tcl from $values_path and $template_path, with the limits in $limits_path. Do not edit it by hand: change the template or the script and run make datasheet. -->\n"
    append text [fill $template $replacements]

    # Write through a temporary file, so that a failed run leaves no partial datasheet
    file mkdir [file dirname $output_path]
    set partial $output_path.partial
    set channel [open $partial w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $output_path

    set missing {}
    foreach line $lines {
        if {[dict get $line typ] eq "not measured" && [dict get $line row] ni $missing} {
            lappend missing [dict get $line row]
        }
    }
    puts "datasheet: wrote $output_path, [llength $lines] table lines, not measured: [expr {[llength $missing] ? [join $missing {, }] : {none}}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh scripts/datasheet.tcl VALUES_CSV TEMPLATE OUTPUT ?RUN_NOTE?"
        exit 2
    }
    if {[catch {datasheet::main {*}$argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
