# Short form against full form: readers of the runs, the comparison, its tables and the driver

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases shortform]
set driver [file join $root blocks biasgen shortform.tcl]
set scratch [fileutil::maketempdir -prefix swing_shortform]
set header row,where,value,unit,netlist

set rows [dict get [swing::limits::read [file join $root signoff biasgen.limits.toml]] spec]
lappend rows {*}[swing::limits::config_rows [file join $root signoff biasgen.toml]]

proc write_text {path text} {
    file mkdir [file dirname $path]
    fileutil::writeFile $path $text
    return $path
}

proc row {name} {
    foreach row $::rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

proc near {value want tolerance} {
    expr {abs($value - $want) <= $tolerance}
}

# A values table of the given lines under the header
proc values_file {name lines} {
    write_text [file join $::scratch $name.csv] [join [linsert $lines 0 $::header] \n]\n
}

# A run folder with one run.log a run of the mismatch bench: run -> text
proc run_folder {name logs} {
    set folder [file join $::scratch $name]
    dict for {run text} $logs {
        write_text [file join $folder spec mismatch $run run.log] $text
    }
    return $folder
}

proc report {name text} {
    write_text [file join $::scratch $name.json] $text
}

# A line of the comparison as compare gives it
proc line {name difference where full margin} {
    set row [row $name]
    dict create row $name figure [dict get $row figure] unit % difference $difference where $where \
        short 0 full $full margin $margin binding [swing::shortform::binding $row]
}

# Values table

test shortform-values-1 {a values table reads, with a quoted place and CRLF line ends} {
    set path [write_text [file join $scratch crlf.csv] [join [list $header \
        {sink_mismatch,"tt, sigma of 50 samples",0.489,%,schematic} \
        sink_compliance,tt,0.20,%,schematic \
        sink_compliance,ss_hot_low,0.30,%,schematic] \r\n]\r\n]
    swing::shortform::read_values $path
} {sink_mismatch {unit % places {{{tt, sigma of 50 samples} 0.489}}} sink_compliance {unit % places {{tt 0.20} {ss_hot_low 0.30}}}}

test shortform-values-2 {a missing values table is an error} -body {
    swing::shortform::read_values [file join $scratch absent.csv]
} -returnCodes error -match glob -result {values: cannot read */absent.csv}

test shortform-values-3 {a table under another header is an error} -body {
    swing::shortform::read_values [write_text [file join $scratch header.csv] \
        "row,where,value,unit\nsink_compliance,tt,0.20,%\n"]
} -returnCodes error -match glob -result {*header.csv:1: not a values table of signoff: 'row,where,value,unit'}

test shortform-values-4 {a line of four fields is an error} -body {
    swing::shortform::read_values [values_file fields {sink_compliance,tt,0.20,% sink_compliance,ss_hot_low,0.30,%,schematic}]
} -returnCodes error -match glob -result {*fields.csv:2: cannot read the line 'sink_compliance,tt,0.20,%'}

test shortform-values-5 {a value that is no number is an error} -body {
    swing::shortform::read_values [values_file word {sink_compliance,tt,0.20,%,schematic sink_compliance,ss_hot_low,O.30,%,schematic}]
} -returnCodes error -match glob -result {*word.csv:3: 'O.30' is no finite number}

test shortform-values-6 {nan is no value} -body {
    swing::shortform::read_values [values_file nan {sink_compliance,tt,nan,%,schematic}]
} -returnCodes error -match glob -result {*nan.csv:2: 'nan' is no finite number}

test shortform-values-7 {a row given twice at one place is an error} -body {
    swing::shortform::read_values [values_file twice {sink_compliance,tt,0.20,%,schematic sink_compliance,ss_hot_low,0.30,%,schematic sink_compliance,tt,0.21,%,schematic}]
} -returnCodes error -match glob -result {*twice.csv:4: sink_compliance at tt is given twice}

# Run logs

test shortform-runs-1 {the figures of the sample runs read, and other runs and lines are passed over} {
    set folder [run_folder runs1 {
        tt_sample_1 "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nsink_ratio_pct = 100.488\nsource_ratio_pct = 99.71\n"
        tt_sample_2 "sink_ratio_pct = 99.6\nsource_ratio_pct = 100.2\n"
        tt "sink_ratio_pct = 100.0\n"
    }]
    swing::shortform::run_figures $folder mismatch *_sample_*
} {tt_sample_1 {sink_ratio_pct 100.488 source_ratio_pct 99.71} tt_sample_2 {sink_ratio_pct 99.6 source_ratio_pct 100.2}}

test shortform-runs-2 {a figure that is no number is an error that names the run} -body {
    swing::shortform::run_figures [run_folder runs2 {tt_sample_1 "sink_ratio_pct = 100.4\n" tt_sample_2 "x = abc\n"}] \
        mismatch *_sample_*
} -returnCodes error -result {mismatch tt_sample_2: x = abc is no finite number}

test shortform-runs-3 {nan in a run log is an error that names the run} -body {
    swing::shortform::run_figures [run_folder runs3 {tt_sample_1 "sink_ratio_pct = nan\n"}] mismatch *_sample_*
} -returnCodes error -match glob -result {mismatch tt_sample_1: sink_ratio_pct = nan is no*}

test shortform-runs-4 {a folder without a matching run is an error} -body {
    swing::shortform::run_figures [run_folder runs4 {tt "sink_ratio_pct = 100.0\n"}] mismatch *_sample_*
} -returnCodes error -match glob -result {*runs4: no mismatch run named *_sample_*}

# Margin and binding

test shortform-margin-1 {the margin under a max limit, just inside and just outside} {
    lmap value {1.9 2.1} {format %.3f [swing::shortform::margin [row sink_compliance] $value]}
} {0.100 -0.100}

test shortform-margin-2 {the margin over a min limit, just inside and just outside} {
    lmap value {20.5 19.5} {format %.3f [swing::shortform::margin [row sink_rout] $value]}
} {0.500 -0.500}

test shortform-margin-3 {with both limits the nearer one counts, from either side} {
    lmap value {10.2 9.8} {format %.3f [swing::shortform::margin [row sink_current] $value]}
} {0.100 0.100}

test shortform-margin-4 {outside either limit the margin is negative, and a row without a limit has none} {
    concat [lmap value {10.4 9.6} {format %.3f [swing::shortform::margin [row sink_current] $value]}] \
        [list [swing::shortform::margin [row stacked_swing] 0.8]]
} {-0.100 -0.100 {}}

test shortform-binding-1 {a row binds unless it is a stretch row or has no limit} {
    lmap name {sink_compliance sink_current sink_digital_noise stacked_swing} {
        swing::shortform::binding [row $name]
    }
} {1 1 0 0}

# Worst difference

test shortform-worst-1 {the larger difference is found when it comes second} {
    swing::shortform::worst row {{tt 0.20} {ss 0.30}} {{tt 0.21} {ss 0.35}}
} {0.04999999999999999 ss 0.30 0.35}

test shortform-worst-2 {the larger difference is found when it comes first} {
    swing::shortform::worst row {{ss 0.30} {tt 0.20}} {{ss 0.35} {tt 0.21}}
} {0.04999999999999999 ss 0.30 0.35}

test shortform-worst-3 {of equal differences the first in the full list is kept} {
    swing::shortform::worst row {{tt 2.5} {ss 1.5}} {{ss 1.0} {tt 2.0}}
} {0.5 ss 1.5 1.0}

test shortform-worst-4 {places that differ between the forms are an error} -body {
    swing::shortform::worst "row sink_compliance" {{tt 0.20} {ss 0.30}} {{tt 0.21} {ff 0.35}}
} -returnCodes error -result {row sink_compliance: the short form has ss tt, the full form ff tt}

# Row comparison

test shortform-hand-1 {a pair of value sets by hand: difference, place, margin and share} {
    set short [dict create sink_compliance {unit % places {{tt 0.20} {ss_hot_low 0.30}}}]
    set full [dict create sink_compliance {unit % places {{tt 0.25} {ss_hot_low 0.31}}}]
    set line [lindex [swing::shortform::compare $rows $short $full] 0]
    list [format %.3f [dict get $line difference]] [dict get $line where] \
        [format %.3f [dict get $line margin]] \
        [format %.3f [swing::shortform::share [dict get $line difference] [dict get $line margin]]] \
        [swing::shortform::within $line]
} {0.050 tt 1.750 2.857 1}

test shortform-compare-1 {a row that only the short form measured is an error} -body {
    swing::shortform::compare $rows \
        {sink_compliance {unit % places {{tt 0.20}}} sink_line {unit % places {{tt 1.0}}}} \
        {sink_compliance {unit % places {{tt 0.25}}}}
} -returnCodes error -result {row sink_line: measured in the short form only}

test shortform-compare-2 {a row that only the full form measured is an error} -body {
    swing::shortform::compare $rows \
        {sink_compliance {unit % places {{tt 0.20}}}} \
        {sink_compliance {unit % places {{tt 0.25}}} sink_line {unit % places {{tt 1.0}}}}
} -returnCodes error -result {row sink_line: measured in the full form only}

test shortform-unknown-1 {rows of either run that the rows list lacks} {
    swing::shortform::unknown_rows $rows \
        {sink_compliance {} bogus_short {}} {sink_compliance {} sink_current {} bogus_full {}}
} {bogus_full bogus_short}

# Sample comparison

set short_samples {tt_sample_1 {sink_ratio_pct 100.4 source_ratio_pct 99.8} tt_sample_2 {sink_ratio_pct 99.5 source_ratio_pct 100.1}}
set full_samples {tt_sample_1 {sink_ratio_pct 100.5 source_ratio_pct 99.7} tt_sample_2 {sink_ratio_pct 99.2 source_ratio_pct 100.1}}

test shortform-samples-1 {each figure's largest difference over the samples} {
    lmap line [swing::shortform::compare_samples mismatch $short_samples $full_samples] {
        list [dict get $line figure] [format %.3f [dict get $line difference]] [dict get $line where]
    }
} {{sink_ratio_pct 0.300 tt_sample_2} {source_ratio_pct 0.100 tt_sample_1}}

test shortform-samples-2 {a figure that only the full form printed is an error} -body {
    swing::shortform::compare_samples mismatch {tt_sample_1 {sink_ratio_pct 100.4}} \
        {tt_sample_1 {sink_ratio_pct 100.5 isnk_ua 10.0}}
} -returnCodes error -result {mismatch tt_sample_1: no isnk_ua in the short form}

test shortform-samples-3 {a figure that only the short form printed is an error} -body {
    swing::shortform::compare_samples mismatch {tt_sample_1 {sink_ratio_pct 100.4 isnk_ua 10.0}} \
        {tt_sample_1 {sink_ratio_pct 100.5}}
} -returnCodes error -result {mismatch tt_sample_1: no isnk_ua in the full form}

test shortform-samples-4 {samples that differ between the forms are an error} -body {
    swing::shortform::compare_samples mismatch {tt_sample_1 {sink_ratio_pct 100.4} tt_sample_3 {sink_ratio_pct 99.0}} \
        {tt_sample_1 {sink_ratio_pct 100.5} tt_sample_2 {sink_ratio_pct 99.2}}
} -returnCodes error -result {mismatch sink_ratio_pct: the short form has tt_sample_1 tt_sample_3, the full form tt_sample_1 tt_sample_2}

# Share and the bar of a tenth

test shortform-share-1 {no share without a margin, all of none and nothing of nothing} {
    list [swing::shortform::share 0.05 ""] [swing::shortform::share 0.05 0] \
        [swing::shortform::share 0.05 -0.1] [swing::shortform::share 0 -0.1]
} {{} inf inf 0.0}

test shortform-within-1 {a difference of exactly a tenth of the margin is within} {
    swing::shortform::within [line sink_compliance 0.1 tt 1.0 1.0]
} 1

test shortform-within-2 {a difference just over a tenth of the margin is not} {
    swing::shortform::within [line sink_compliance 0.1001 tt 1.0 1.0]
} 0

test shortform-within-3 {a stretch row has no bar, and a binding row without margin fails it} {
    list [swing::shortform::within [line sink_digital_noise 0.5 tt 0.6 0.4]] \
        [swing::shortform::within [line sink_compliance 0 tt 2.1 -0.1]]
} {{} 0}

# Report seconds

test shortform-seconds-1 {the verdict and the seconds of spec and faults} {
    swing::shortform::seconds [report seconds1 \
        {{"verdict": "PASS", "checks": {"drc": {"seconds": 20.0}, "spec": {"seconds": 20.4}, "faults": {"seconds": 61.9}}}}]
} {verdict PASS spec 20.4 faults 61.9}

test shortform-seconds-2 {a report without the seconds of faults is an error} -body {
    swing::shortform::seconds [report seconds2 {{"verdict": "PASS", "checks": {"spec": {"seconds": 20.4}, "faults": {}}}}]
} -returnCodes error -match glob -result {*seconds2.json: the report has no seconds for faults}

test shortform-seconds-3 {a report that is no JSON is an error} -body {
    swing::shortform::seconds [report seconds3 {{"verdict": "PASS", "checks": }}]
} -returnCodes error -match glob -result {*seconds3.json: cannot read the report: *}

# Tables

test shortform-number-1 {four significant digits, nothing for no value} {
    lmap value {0 0.0 "" 2.857142857 12345.6 -0.05} {swing::shortform::number $value}
} {0 0 {} 2.857 1.235e+04 -0.05}

test shortform-table-1 {the rows of the row table: limit, stretch with and without limit, no room} {
    set short_values {sink_compliance {unit % places {{tt 0.20}}} sink_digital_noise {unit % places {{tt 0.4}}}
        stacked_swing {unit V places {{tt 0.80}}} sink_line {unit % places {{tt 3.0}}}}
    set full_values {sink_compliance {unit % places {{tt 0.25}}} sink_digital_noise {unit % places {{tt 0.6}}}
        stacked_swing {unit V places {{tt 0.81}}} sink_line {unit % places {{tt 3.1}}}}
    set text [swing::shortform::rows_table "Rows" [swing::shortform::compare $rows $short_values $full_values]]
    concat [list [lindex [split $text \n] 0]] [lrange [split $text \n] 10 end]
} {{.. list-table:: Rows} {   * - compliance} {     - sink_compliance} {     - 0.05 %} {     - tt} {     - 0.25 %} {     - 1.75 %} {     - 2.857 %} {   * - line} {     - sink_line} {     - 0.1 %} {     - tt} {     - 3.1 %} {     - -0.1 %} {     - all} {   * - noise} {     - sink_digital_noise} {     - 0.2 %} {     - tt} {     - 0.6 %} {     - 0.4 %} {     - 50 % (stretch)} {   * - variants} {     - stacked_swing} {     - 0.01 V} {     - tt} {     - 0.81 V} {     - no limit} {     - stretch} {}}

test shortform-table-2 {the sample table gives each figure's sample and full value} {
    set text [swing::shortform::samples_table mismatch [swing::shortform::compare_samples mismatch $short_samples $full_samples]]
    list [lindex [split $text \n] 0] [lrange [split $text \n] 7 end]
} {{.. list-table:: Short form against full form, mismatch bench, each figure's worst difference over the samples} {{   * - sink_ratio_pct} {     - 0.3} {     - tt_sample_2} {     - 99.2} {   * - source_ratio_pct} {     - 0.1} {     - tt_sample_1} {     - 99.7} {}}}

# Rows of the configuration

test config-rows-1 {the project's configuration gives its fifteen rows and none of its other tables} {
    set config_rows [swing::limits::config_rows [file join $root signoff biasgen.toml]]
    list [llength $config_rows] [lmap row [lrange $config_rows 0 1] {dict get $row name}] \
        [dict get [lindex $config_rows 0] corners] [dict get [lindex $config_rows end] name]
} {15 {sink_current source_current} tt follower_headroom}

test config-rows-2 {rows among other tables and multi-line arrays, with a list of corners} {
    lmap row [swing::limits::config_rows [file join $cases config.toml]] {
        dict remove $row _line
    }
} {{name sink_current figure compliance.isnk_ua min 9.7 max 10.3 unit uA corners {tt ss_hot_low} stretch false} {name stacked_swing figure variants.stacked_swing_v stretch true}}

test config-rows-3 {a row without a figure is an error that names its line} -body {
    swing::limits::config_rows [write_text [file join $scratch nofigure.toml] \
        "\[vars\]\nform = \"short\"\n\n\[\[spec\]\]\nname = \"sink_current\"\nmax = 10.3\n\n\[\[bench\]\]\nname = \"compliance\"\n"]
} -returnCodes error -match glob -result {*nofigure.toml:4: the row has no figure}

test config-rows-4 {a line without a value in a row is an error} -body {
    swing::limits::config_rows [write_text [file join $scratch novalue.toml] \
        "\[\[spec\]\]\nname = \"sink_current\"\nfigure = \"compliance.isnk_ua\"\ncorners = \[\"tt\",\n    \"ss_hot_low\"\]\n"]
} -returnCodes error -match glob -result {*novalue.toml:4: cannot read the value '*'}

# Driver

# Two fake run folders: values, report and two samples of the mismatch bench
foreach {form compliance current noise mismatch sink_ratio} {
    short {0.20 0.30} 10.02 0.4 0.489 {100.4 99.5}
    full {0.25 0.31} 10.05 0.6 0.470 {100.5 99.2}
} {
    set folder [file join $scratch $form]
    write_text [file join $folder spec values.csv] [join [list $header \
        sink_compliance,tt,[lindex $compliance 0],%,schematic \
        sink_compliance,ss_hot_low,[lindex $compliance 1],%,schematic \
        sink_current,tt,$current,uA,schematic \
        sink_digital_noise,tt,$noise,%,schematic \
        "sink_mismatch,\"tt, sigma of 50 samples\",$mismatch,%,schematic"] \n]\n
    write_text [file join $folder report.json] \
        {{"verdict": "PASS", "checks": {"spec": {"seconds": 20.4}, "faults": {"seconds": 61.9}}}}
    foreach sample {1 2} ratio $sink_ratio {
        write_text [file join $folder spec mismatch tt_sample_$sample run.log] \
            "isnk_ua = 10.0\nsink_ratio_pct = $ratio\n"
    }
}

# Run the driver: {exit status, output}
proc drive {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::driver {*}$args 2>@1} output]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "none"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

test shortform-driver-1 {the driver writes the comparison of two run folders} {
    set out [file join $scratch shortform.rst]
    set result [drive [file join $scratch short] [file join $scratch full] $out]
    set text [fileutil::cat $out]
    list $result [string match "*The short form took 20 s in spec and\n62 s in faults (PASS).*" $text] \
        [string match "*\n     - sink_compliance\n     - 0.05 %\n     - tt\n*" $text] \
        [string match "*\n   * - sink_ratio_pct\n     - 0.3\n     - tt_sample_2\n*" $text] \
        [string match "*\nBinding rows outside a tenth of their margin: sink_current.\n" $text]
} [list [list 0 "shortform: [file join $scratch shortform.rst] written"] 1 1 1 1]

test shortform-driver-2 {a missing run folder fails with a message} {
    drive [file join $scratch short] [file join $scratch absent] [file join $scratch absent.rst]
} [list 1 "shortform: values: cannot read [file join $scratch absent spec values.csv]"]

test shortform-driver-3 {a row that neither limits file names fails with a message} {
    set folder [file join $scratch unknown]
    file copy -force [file join $scratch full] $folder
    fileutil::appendToFile [file join $folder spec values.csv] "bogus_row,tt,1.0,%,schematic\n"
    set result [drive [file join $scratch short] $folder [file join $scratch unknown.rst]]
    list $result [file exists [file join $scratch unknown.rst]]
} {{1 {shortform: rows that neither limits file names: bogus_row}} 0}

file delete -force $scratch
cleanupTests
