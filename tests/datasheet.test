# Datasheet generator tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
set scratch [file join $root build datasheet_test]
file mkdir $scratch

# Two corners and three rows, one of them judged at tt alone and one a stretch row
set limits_text {
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain_error"
about = "Closed-loop gain error, each range (extracted once drawn)"
figure = "gain.gain_error_pct"
at = {gain = [5, 20]}
min = -1.0
max = 1.0
unit = "%"

[[spec]]
name = "settling"
about = "Settling to 0.1%, rising and falling; both edges count (transistors)"
figure = "settle.settling_us"
max = 10
unit = "us"

[[spec]]
name = "supply_current"
about = "Total supply current at idle"
figure = "supply.supply_current_ua"
corners = ["tt"]
reason = "taken at the typical corner only"
max = 80
unit = "uA"

[[spec]]
name = "offset"
about = "Input offset over a fixed-seed mismatch run"
figure = "offset.offset_abs_mv"
samples = 3
max = 9
unit = "mV"

[[spec]]
name = "model_agreement"
about = "Model against the transistors"
figure = "model.settling_error_pct"
max = 10
unit = "%"

[[spec]]
name = "thd"
about = "THD at 1 kHz (model)"
figure = "model.thd_db"
max = -60
unit = "dB"
stretch = true
}
set limits [datasheet::parse_limits $limits_text limits]

# Build the table lines for a CSV given as lines after the header
proc lines_for {args} {
    set text "row,where,value,unit,netlist\n[join $args \n]\n"
    set values [datasheet::parse_values $text case.csv]
    return [datasheet::table_lines $::limits [datasheet::check_values $::limits $values case.csv]]
}

# Pick the named columns of the line of one row and condition
proc columns {lines row conditions args} {
    foreach line $lines {
        if {[dict get $line row] eq $row && [dict get $line conditions] eq $conditions} {
            return [lmap column $args {dict get $line $column}]
        }
    }
    error "no line for $row at $conditions"
}

test limits-read {the limits reader keeps every row, its conditions and its corners} -body {
    list [dict keys [dict get $limits specs]] [dict get $limits specs gain_error at] \
        [dict get $limits specs supply_current corners] [dict get $limits specs thd stretch] \
        [dict keys [dict get $limits corners]]
} -result {{gain_error settling supply_current offset model_agreement thd} {gain {5 20}} tt 1 {tt ss_cold}}

test project-limits-read {the project's limits file reads whole} -body {
    set project [datasheet::parse_limits [datasheet::read_file [file join $root signoff tyrafe.limits.toml]] limits]
    expr {[dict size [dict get $project specs]] > 0 && [dict size [dict get $project corners]] >= 3}
} -result 1

test limits-unread-line-fails {a line in a row that the reader can't parse fails, with its line number} -body {
    datasheet::parse_limits "\[\[spec\]\]\nname = \"gain\"\nat = {gain = \[5,\n 20\]}\n" limits
} -returnCodes error -result {limits line 3: unclosed array}

test config-corners-read {a configuration's row may name corners, which its own file does not hold} -body {
    set own [datasheet::parse_limits "\[\[spec\]\]\nname = \"chop\"\nfigure = \"chop.offset_uv\"\ncorners = \[\"tt\", \"ss_cold\"\]\nmax = 50\n" config 0]
    dict get $own specs chop corners
} -result {tt ss_cold}

test limits-unknown-corner-fails {a limits file's row that names a corner it does not hold fails} -body {
    datasheet::parse_limits "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\n\[\[spec\]\]\nname = \"chop\"\nfigure = \"chop.offset_uv\"\ncorners = \[\"warm\"\]\nmax = 50\n" limits
} -returnCodes error -result {limits: row chop names the corner warm, which is not in the file}

test config-unknown-corner-fails {a configuration's row that names a corner of no limits file fails in main} -setup {
    set saved $datasheet::config_path
    set config [file join $scratch unknown_corner.toml]
    set channel [open $config w]
    puts $channel "\[\[spec\]\]\nname = \"chop\"\nfigure = \"chop.offset_uv\"\ncorners = \[\"warm\"\]\nmax = 50"
    close $channel
    set datasheet::config_path $config
} -body {
    datasheet::main [file join $root tests cases datasheet_values.csv] [file join $root doc datasheet.md.in] \
        [file join $scratch datasheet_unknown_corner.md] "no run"
} -cleanup {
    set datasheet::config_path $saved
} -returnCodes error -result "$scratch/unknown_corner.toml: row chop names the corner warm, which is not in signoff/tyrafe.limits.toml"

test csv-reader {quoted fields, doubled quotes and CRLF line ends are read} -body {
    set values [datasheet::parse_values "row,where,value,unit,netlist\r\ngain_error,\"tt, \"\"a\"\"\",1.5e-3,%,layout\r\n" case.csv]
    lmap key {row where value unit netlist} {dict get [lindex $values 0] $key}
} -result {gain_error {tt, "a"} 1.5e-3 % layout}

test place-reader {a place splits into corner, conditions and sample} -body {
    list [datasheet::parse_where "ss_cold vdd=3.0"] [datasheet::parse_where "tt sample 12"]
} -result {{corner ss_cold at {vdd 3.0} sample {}} {corner tt at {} sample 12}}

test condition-chop {a chop condition reads as the pin's level, with the other conditions kept} -body {
    list [datasheet::condition_words {gain 20 chop 1}] [datasheet::condition_words {chop 0}]
} -result {{gain 20, CHOP high} {CHOP low}}

test pick-ascending {least, typical and greatest with tt in the middle, lines in rising order} -body {
    columns [lines_for \
        "gain_error,ss_cold gain=5,-0.2,%,layout" \
        "gain_error,tt gain=5,0.1,%,layout" \
        "gain_error,ss_cold gain=5,0.3,%,layout"] gain_error "tt, ss_cold at gain 5" min typ max
} -result {-0.2 0.1 0.3}

test pick-descending {the same values in falling order give the same columns} -body {
    columns [lines_for \
        "gain_error,ss_cold gain=5,0.3,%,layout" \
        "gain_error,tt gain=5,0.1,%,layout" \
        "gain_error,ss_cold gain=5,-0.2,%,layout"] gain_error "tt, ss_cold at gain 5" min typ max
} -result {-0.2 0.1 0.3}

test pick-typical-largest {tt may hold the greatest value, and it is still the typical one} -body {
    columns [lines_for \
        "settling,tt,7.5,us,layout" \
        "settling,ss_cold,4.25,us,layout"] settling "tt, ss_cold" min typ max
} -result {4.25 7.5 7.5}

test typical-nearest-limit {of two values at tt, Typ is the one nearest the limit, in either order} -body {
    list [columns [lines_for "settling,tt,5.5,us,layout" "settling,tt,6.25,us,layout"] settling "tt (not measured at ss_cold)" typ] \
        [columns [lines_for "settling,tt,6.25,us,layout" "settling,tt,5.5,us,layout"] settling "tt (not measured at ss_cold)" typ]
} -result {6.25 6.25}

test typical-absent {a row with no tt value has no typical} -body {
    columns [lines_for "settling,ss_cold,4.5,us,layout"] settling "ss_cold (not measured at tt)" min typ max
} -result [list 4.5 \u2013 4.5]

test samples {a mismatch row counts its samples and has no typical} -body {
    columns [lines_for "offset,tt sample 1,1.25,mV,layout" "offset,tt sample 2,-0.5,mV,layout" "offset,tt sample 3,2,mV,layout"] \
        offset "tt, 3 mismatch samples" min typ max
} -result [list -0.5 \u2013 2]

test not-measured {a row with no value stays in the table as not measured, never as a zero} -body {
    set lines [lines_for "gain_error,tt gain=5,0.1,%,layout"]
    list [columns $lines settling "tt, ss_cold" min typ max source] \
        [columns $lines gain_error "tt, ss_cold at gain 20" typ] [llength $lines]
} -result [list [list "not measured" "not measured" "not measured" \u2013] {{not measured}} 7]

test source-mapping {netlists map to their words, and the model rows to the model} -body {
    set lines [lines_for \
        "gain_error,tt gain=5,0.1,%,layout" \
        "gain_error,tt gain=20,0.1,%,schematic" \
        "model_agreement,tt,2.5,%,configured" \
        "thd,tt,-71,dB,configured"]
    list [columns $lines gain_error "tt at gain 5 (not measured at ss_cold)" source] \
        [columns $lines gain_error "tt at gain 20 (not measured at ss_cold)" source] \
        [columns $lines model_agreement "tt (not measured at ss_cold)" source] \
        [columns $lines thd "tt (not measured at ss_cold)" source]
} -result {{{extracted blocks}} schematic {{model against transistors}} model}

test source-configured {a row that signoff ran on the configured netlists of drawn blocks names the extracted blocks} -body {
    columns [lines_for "settling,tt,4.5,us,configured" "settling,ss_cold,4.2,us,configured"] \
        settling "tt, ss_cold" typ source
} -result {4.5 {extracted blocks}}

test source-unmeasured-model {a model row with no value still names the model} -body {
    columns [lines_for "settling,tt,5,us,layout"] thd "tt, ss_cold" typ source
} -result {{not measured} model}

test stretch-marked {a stretch row is marked in its parameter and explained under the table} -body {
    set table [datasheet::table [lines_for "settling,tt,5,us,layout"]]
    list [string match "*| THD at 1 kHz (stretch) |*" $table] [string match "*Rows marked (stretch)*" $table]
} -result {1 1}

test unknown-netlist-fails {a netlist with no word for it fails} -body {
    lines_for "settling,tt,5,us,estimate"
} -returnCodes error -result {case.csv line 2: unknown netlist estimate for settling}

test mixed-netlists-fail {one row from two netlists fails} -body {
    lines_for "settling,tt,5,us,layout" "settling,ss_cold,4,us,schematic"
} -returnCodes error -result {settling mixes the netlists layout, schematic, so the values are not from one run}

test missing-file-fails {a missing values file fails} -body {
    datasheet::main [file join $root tests cases no_such_values.csv] [file join $root doc datasheet.md.in] \
        [file join $scratch datasheet_missing.md] "no run"
} -returnCodes error -match glob -result {couldn't open *no_such_values.csv*}

test wrong-header-fails {a header other than signoff's fails} -body {
    datasheet::parse_values "row,where,value,unit\nsettling,tt,5,us\n" case.csv
} -returnCodes error -result {case.csv: the header is 'row,where,value,unit', not 'row,where,value,unit,netlist'}

test garbled-value-fails {a value that is not a plain number fails} -body {
    lines_for "settling,tt,5.2us,us,layout"
} -returnCodes error -result {case.csv line 2: the value of settling is not a number: '5.2us'}

test nan-value-fails {nan is not taken as a number} -body {
    lines_for "settling,tt,nan,us,layout"
} -returnCodes error -result {case.csv line 2: the value of settling is not a number: 'nan'}

test unknown-row-fails {a row that the limits do not know fails} -body {
    lines_for "settling,tt,5,us,layout" "model_gain_error,tt,0.5,%,configured"
} -returnCodes error -result {case.csv line 3: the limits have no row model_gain_error}

test wrong-unit-fails {a value in another unit than its row's fails} -body {
    lines_for "settling,tt,5000,ns,layout"
} -returnCodes error -result {case.csv line 2: settling is in 'ns', and the limits give 'us'}

test foreign-corner-fails {a corner that the row is not judged at fails} -body {
    lines_for "supply_current,ss_cold,20,uA,layout"
} -returnCodes error -result {case.csv line 2: supply_current is not judged at the corner ss_cold}

test unlisted-condition-fails {a condition that the row does not list fails} -body {
    lines_for "gain_error,tt gain=10,0.1,%,layout"
} -returnCodes error -result {case.csv line 2: gain_error has no condition gain=10 in the limits}

test empty-values-fail {a values file with a header and no values fails} -body {
    datasheet::parse_values "row,where,value,unit,netlist\n" case.csv
} -returnCodes error -result {case.csv holds no values}

test unknown-placeholder-fails {a placeholder that the script does not fill fails} -body {
    datasheet::fill "@ELECTRICAL@ @CURVES@" {@ELECTRICAL@ table}
} -returnCodes error -result {the template holds the unknown placeholder @CURVES@}

# The case holds values typed in for these tests from the README's results table, not taken from a run.
test whole-channel-case {the hand-written whole-channel case fills the template, every limits row in it} -body {
    set output [file join $scratch datasheet_case.md]
    datasheet::main [file join $root tests cases datasheet_values.csv] [file join $root doc datasheet.md.in] $output \
        "the hand-written test case"
    set text [datasheet::read_file $output]
    set project [datasheet::parse_limits [datasheet::read_file [file join $root signoff tyrafe.limits.toml]] limits]
    set absent {}
    dict for {name spec} [dict get $project specs] {
        if {[string first "| [datasheet::parameter $spec]" $text] < 0} {
            lappend absent $name
        }
    }
    list [string match "<!-- Generated by scripts/datasheet.tcl from *" [lindex [split $text \n] 0]] \
        [regexp {@[A-Z_]+@} $text] $absent \
        [regexp {\| Verilog-A model [^\n]*\| not measured \| not measured \| not measured \|} $text]
} -cleanup {
    file delete -force $output
} -result {1 0 {} 1}

test run-note-required {a template with @RUN@ and no run note fails, and leaves no output} -body {
    set output [file join $scratch datasheet_no_note.md]
    set code [catch {datasheet::main [file join $root tests cases datasheet_values.csv] [file join $root doc datasheet.md.in] $output} message]
    list $code $message [file exists $output]
} -result [list 1 "the template has @RUN@, so name the run that wrote [file join $root tests cases datasheet_values.csv]" 0]

cleanupTests
