# Output windows of the three-variant bench: the sweep reader, the window edge, the
# starved outputs and the post script, on sweep files written here

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [fileutil::maketempdir -prefix swing_sweep]

# A sweep file as the bench writes it: one row a point, {voltage {current ...}}
proc sweep_text {rows} {
    set lines {}
    foreach row $rows {
        lassign $row voltage currents
        set line {}
        foreach current $currents {
            append line [format " %.10e %.10e" $voltage $current]
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

proc write_sweep {folder name rows} {
    file mkdir $folder
    fileutil::writeFile [file join $folder $name.dat] [sweep_text $rows]
    return [file join $folder $name.dat]
}

# Sweeps that keep every current at 10 uA from 0.9 V to the rail
proc flat {from to step} {
    set rows {}
    set count [expr {round(abs($to - $from) / $step)}]
    set sign [expr {$to > $from ? 1 : -1}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend rows [list [expr {$from + $sign * $i * $step}] {10e-6 10e-6 10e-6}]
    }
    return $rows
}

# A folder with both sweeps of the figures, the sinks and sources given
proc folder {name sinks sources} {
    set folder [file join $::scratch $name]
    write_sweep $folder sink_low $sinks
    write_sweep $folder source_high $sources
    return $folder
}

set flat_sinks [flat 0.9 0.0 0.1]
set flat_sources [flat 0.9 1.8 0.1]

# Edges

test edge-1 {a current just past 2 % ends the window between the two points around it} {
    set rows {{0.9 {10e-6}} {0.85 {10e-6}} {0.80 {9.799e-6}}}
    format %.5f [swing::sweep::edge $rows 0]
} 0.80025

test edge-2 {a current just inside 2 % keeps the window open to the sweep's end} {
    swing::sweep::edge {{0.9 {10e-6}} {0.85 {10e-6}} {0.80 {9.801e-6}}} 0
} 0.80

test edge-3 {a current 2 % high ends the window as a low one does} {
    format %.5f [swing::sweep::edge {{0.9 {10e-6}} {0.85 {10e-6}} {0.80 {10.201e-6}}} 0]
} 0.80025

test edge-4 {the first point past 2 % ends the window, though a later one comes back} {
    set rows {{0.9 {10e-6}} {0.7 {10e-6}} {0.5 {9.7e-6}} {0.3 {10e-6}} {0.1 {9.0e-6}}}
    format %.4f [swing::sweep::edge $rows 0]
} 0.5667

test edge-5 {each style's column is read on its own} {
    set rows {{0.9 {10e-6 5e-6}} {0.8 {9e-6 5e-6}} {0.7 {9e-6 4e-6}}}
    list [format %.4f [swing::sweep::edge $rows 0]] [format %.4f [swing::sweep::edge $rows 1]]
} {0.8800 0.7900}

test edge-6 {no current at the operating point is an error} -body {
    swing::sweep::edge {{0.9 {0.0}} {0.8 {1e-6}}} 0
} -returnCodes error -result {sweep: no current at the operating point}

# Files

test read-1 {a sweep file reads back to its points} {
    set path [write_sweep [file join $scratch read1] sink_low {{0.9 {1e-6 2e-6 3e-6}} {0.8 {4e-6 5e-6 6e-6}}}]
    swing::sweep::read $path
} {{0.9 {1e-6 2e-6 3e-6}} {0.8 {4e-6 5e-6 6e-6}}}

test read-2 {a missing file is an error} -body {
    swing::sweep::read [file join $scratch nowhere.dat]
} -returnCodes error -match glob -result {sweep: cannot read */nowhere.dat}

test read-3 {a garbled number is an error that names the line} -body {
    set path [file join $scratch read3.dat]
    fileutil::writeFile $path "0.9 1e-6 0.9 1e-6 0.9 1e-6\n0.8 1e-6 0.8 l.0e-6 0.8 1e-6\n"
    swing::sweep::read $path
} -returnCodes error -match glob -result {*read3.dat:2: 'l.0e-6' is no finite number}

test read-4 {a row with a column too few is an error} -body {
    set path [file join $scratch read4.dat]
    fileutil::writeFile $path "0.9 1e-6 0.9 1e-6 0.9 1e-6\n0.8 1e-6 0.8 1e-6 0.8\n"
    swing::sweep::read $path
} -returnCodes error -match glob -result {*read4.dat:2: 5 columns, not 6}

test read-5 {voltage columns that differ are an error} -body {
    set path [file join $scratch read5.dat]
    fileutil::writeFile $path "0.9 1e-6 0.9 1e-6 0.9 1e-6\n0.8 1e-6 0.75 1e-6 0.8 1e-6\n"
    swing::sweep::read $path
} -returnCodes error -match glob -result {*read5.dat:2: the voltage columns differ (0.8 and 0.75 V)}

test read-6 {a sweep that does not start at the 0.9 V operating point is an error} -body {
    swing::sweep::read [write_sweep [file join $scratch read6] sink_low {{0.8 {1e-6 1e-6 1e-6}} {0.7 {1e-6 1e-6 1e-6}}}]
} -returnCodes error -match glob -result {sweep: * starts at 0.8 V, not at the 0.9 V operating point}

test read-7 {a sweep that turns back is an error} -body {
    swing::sweep::read [write_sweep [file join $scratch read7] sink_low \
        {{0.9 {1e-6 1e-6 1e-6}} {0.8 {1e-6 1e-6 1e-6}} {0.85 {1e-6 1e-6 1e-6}}}]
} -returnCodes error -match glob -result {sweep: * does not run one way at point 3}

test read-8 {a file with a single point is an error} -body {
    swing::sweep::read [write_sweep [file join $scratch read8] sink_low {{0.9 {1e-6 1e-6 1e-6}}}]
} -returnCodes error -match glob -result {sweep: * holds 1 points, too few for a sweep}

test read-9 {a negative current is an error} -body {
    swing::sweep::read [write_sweep [file join $scratch read9] sink_low {{0.9 {1e-6 1e-6 1e-6}} {0.8 {1e-6 -1e-6 1e-6}}}]
} -returnCodes error -match glob -result {*:2: a current of -1e-6 A; the bench writes magnitudes}

# Figures of a folder

test figures-1 {flat sweeps give windows from rail to rail and the swing between them} {
    lassign [swing::sweep::figures [folder figures1 $flat_sinks $flat_sources] 1.8] figures notes
    list [dict get $figures highswing_sink_vmin_v] [dict get $figures highswing_source_vmax_v] \
        [dict get $figures highswing_swing_v] [dict size $figures] $notes
} {0.0 1.8 1.8 9 {}}

test figures-2 {an output just under half the generator's current has no window, one just over has} {
    set sinks [lmap row $flat_sinks {list [lindex $row 0] {4.9e-6 5.1e-6 10e-6}}]
    lassign [swing::sweep::figures [folder figures2 $sinks $flat_sources] 1.62] figures notes
    list [dict get $figures stacked_sink_vmin_v] [dict get $figures stacked_swing_v] \
        [dict get $figures follower_sink_vmin_v] [llength $notes] [string match "*the stacked sink carries 4.9 uA*" $notes]
} {1.62 0.17999999999999994 0.0 1 1}

test figures-3 {a starved source reads vmax 0 V, so the swing comes out negative} {
    set sources [lmap row $flat_sources {list [lindex $row 0] {10e-6 0.05e-6 10e-6}}]
    set sinks [list {0.9 {1e-5 1e-5 1e-5}} {0.8 {1e-5 1e-5 1e-5}} {0.7 {0.9e-5 1e-5 1e-5}}]
    lassign [swing::sweep::figures [folder figures3 $sinks $sources] 1.8] figures notes
    list [format %.4f [dict get $figures stacked_sink_vmin_v]] [dict get $figures follower_source_vmax_v] \
        [dict get $figures follower_swing_v] [string match "*the follower source carries*" $notes]
} {0.7800 0.0 -0.7 1}

test figures-4 {an output above the generator's current is no starved one} {
    set sinks [lmap row $flat_sinks {list [lindex $row 0] {20e-6 10e-6 10e-6}}]
    lassign [swing::sweep::figures [folder figures4 $sinks $flat_sources] 1.8] figures notes
    list [dict get $figures stacked_sink_vmin_v] $notes
} {0.0 {}}

test figures-5 {sweeps that run the wrong way are an error} -body {
    swing::sweep::figures [folder figures5 $flat_sources $flat_sinks] 1.8
} -returnCodes error -result {sweep: the sink sweep must run down and the source sweep up from 0.9 V}

test figures-6 {a folder without its source sweep is an error} -body {
    set folder [file join $scratch figures6]
    write_sweep $folder sink_low $flat_sinks
    swing::sweep::figures $folder 1.8
} -returnCodes error -match glob -result {sweep: cannot read */figures6/source_high.dat}

test figures-7 {a garbled supply is an error} -body {
    swing::sweep::figures [folder figures7 $flat_sinks $flat_sources] 1.8V
} -returnCodes error -result {sweep: the supply: '1.8V' is no finite number}

# The post script, as signoff runs it

proc post {environment} {
    set script [file join $::root benches variants_window.tcl]
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_VDD {*}$environment \
        [info nameofexecutable] $script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test post-1 {the post script prints every figure as name = number} {
    set folder [folder post1 $flat_sinks $flat_sources]
    lassign [post [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8]] status output
    list $status [llength [regexp -all -inline -line {^\w+_v = \S+$} $output]] \
        [regexp -line {^highswing_swing_v = 1.8$} $output]
} {0 9 1}

test post-2 {the post script fails without its folder} {
    lassign [post {SIGNOFF_VDD=1.8}] status output
    list [expr {$status != 0}] $output
} {1 {variants_window: SIGNOFF_DIR is not set; signoff sets it for a post script}}

test post-3 {the post script fails on a missing sweep} {
    set folder [file join $scratch post3]
    file mkdir $folder
    lassign [post [list SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8]] status output
    list [expr {$status != 0}] [string match "variants_window: sweep: cannot read *sink_low.dat" $output]
} {1 1}

file delete -force $scratch
cleanupTests
