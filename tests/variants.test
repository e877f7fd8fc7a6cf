# The three bias styles: hand figures against the variants bench's committed runs at
# tt, the runs file and its collector, and doc/variants.rst

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases analysis]
set corners [dict keys [swing::limits::corners [file join $root signoff biasgen.limits.toml]]]
set table [swing::analysis::read_table [file join $cases devices.table]]
set sizes [swing::analysis::sizes [file join $root blocks biasgen devices.spice]]
set runs_path [file join $cases variants.txt]
set runs [swing::variants::read_runs $runs_path $corners]
set scratch [fileutil::maketempdir -prefix swing_variants]

set tt_hand [swing::variants::hand $table tt $sizes]
set sim [dict get $runs figures tt]
set comparison [swing::variants::comparison $tt_hand $sim]

# Rows of a kind whose hand figure lies outside the tolerance of the simulated one
proc outside {kind check {skip {}}} {
    set rows {}
    foreach row $::comparison {
        lassign $row rowkind name hand simulated
        if {$rowkind eq $kind && $name ni $skip && ![apply [list {hand simulated} $check] $hand $simulated]} {
            lappend rows [list $name $hand $simulated]
        }
    }
    return $rows
}

proc row {name} {
    foreach row $::comparison {
        if {[lindex $row 1] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# Hand figures against the bench at tt

test compare-1 {each kind of figure is compared} {
    lsort -unique [lmap row $comparison {lindex $row 0}]
} {{copy error} headroom swing vmax vmin}

test compare-2 {the high-swing swing agrees within 15 %} {
    outside swing {expr {abs($hand / $simulated - 1) < 0.15}}
} {}

test compare-3 {the knees of the high-swing and follower sinks and the high-swing source lie within a third of the 2 % windows' ends} {
    concat [outside vmin {expr {$hand / $simulated < 1.33 && $simulated / $hand < 1.33}} {{stacked sink vmin}}] \
        [outside vmax {expr {$hand / $simulated < 1.33 && $simulated / $hand < 1.33}}]
} {}

test compare-4 {the stacked sink keeps its current to under half of its knee voltage} {
    lassign [row "stacked sink vmin"] - - knee window
    expr {$window < 0.5 * $knee}
} 1

test compare-5 {the headroom of every stack agrees within 10 mV} {
    outside headroom {expr {abs($hand - $simulated) < 0.010}}
} {}

test compare-6 {the follower's and the generator's copy errors agree in sign and within a quarter} {
    outside "copy error" {expr {$hand * $simulated > 0 && $hand / $simulated < 1.25 && $simulated / $hand < 1.25}} \
        {{stacked sink copy}}
} {}

test compare-7 {the stacked style's copy error is nil in both} {
    lassign [row "stacked sink copy"] - - hand simulated
    expr {abs($hand) < 0.05 && abs($simulated) < 0.05}
} 1

test compare-8 {the lambda forms of the follower's copy error miss the bench by more than a factor of 2} {
    set simulated [dict get $sim follower_copy_pct]
    lmap form {exact notes first} {expr {[dict get $tt_hand follower $form] / $simulated < 0.5}}
} {1 1 1}

# Hand figures against hand calculations

test hand-1 {the table's copy at a unit's bench point is the point's current over the diode's} {
    set ratio [swing::variants::copy_table $table tt n 10e-6 0.100]
    set point [dict get $table drain {tt n 10 100} id]
    expr {abs($ratio - $point / 10e-6) < 1e-9}
} 1

test hand-2 {the table's copy at the diode's own V_GS is 1, and past it follows lambda upward} {
    set diode [dict get $table point [swing::analysis::point_key tt n unit 10 0]]
    set vgs [dict get $diode vgs]
    list [format %.6f [swing::variants::copy_table $table tt n 10e-6 $vgs]] \
        [expr {[swing::variants::copy_table $table tt n 10e-6 [expr {$vgs + 0.2}]] > 1.0}]
} {1.000000 1}

test hand-3 {the stacked n stack is the unit's V_GS and the cascode's on top of it} {
    set unit [swing::analysis::op $table tt n unit 10e-6 0]
    set cascode [swing::analysis::op $table tt n cascode 10e-6 [dict get $unit vgs] 2.0]
    set stack [swing::variants::stack $table tt n cascode 10e-6]
    expr {abs([dict get $stack top] - [dict get $unit vgs] - [dict get $cascode vgs]) < 1e-12}
} 1

test hand-4 {a follower's source sits one V_GS below its gate at its own source bias} {
    set y [swing::variants::follow $table tt n 10e-6 1.5]
    set follower [swing::analysis::op $table tt n unit 10e-6 $y 2.0]
    expr {abs($y + [dict get $follower vgs] - 1.5) < 1e-9}
} 1

test hand-5 {a branch that needs more than VDD leaves its output no window} {
    list [dict get $tt_hand stacked source_vmax] [expr {[dict get $tt_hand stacked source_headroom] < 0}] \
        [dict get $tt_hand follower source_vmax] [expr {[dict get $tt_hand follower sink_vmin] < 0.5}]
} {0.0 1 0.0 1}

test hand-6 {the largest need error is picked whichever stack holds it} {
    set base [dict create stacked {sink_headroom 0.4 source_headroom -0.6} follower {sink_headroom 0.3 source_headroom -0.8}]
    set low [dict create stacked_sink_headroom_v 0.4 stacked_source_headroom_v -0.6 \
        follower_sink_headroom_v 0.3 follower_source_headroom_v -0.8]
    list [format %.4f [swing::variants::need_error $base [dict replace $low stacked_sink_headroom_v 0.41 follower_source_headroom_v -0.805]]] \
        [format %.4f [swing::variants::need_error $base [dict replace $low stacked_sink_headroom_v 0.405 follower_source_headroom_v -0.81]]]
} {0.0100 0.0100}

test hand-7 {the branch share is the sink's current over its copy ratio against the generator's} {
    swing::variants::branch_share {follower_sink_ua 9.0 follower_copy_pct -10.0 isnk_ua 10.0}
} 1.0

# The runs file

proc runs_text {} {
    fileutil::cat $::runs_path
}

proc runs_variant {name from to} {
    set path [file join $::scratch $name.txt]
    fileutil::writeFile $path [string map [list $from $to] [runs_text]]
    return $path
}

# The committed runs were made at ca4f00a, before the benches had two forms, by the
# deck that is now the full form, so their first line has no -D form=full.
test runs-1 {the committed runs name their run and commit, and give every figure at every corner} {
    list [string match "signoff sim signoff/biasgen.toml variants*(*), at commit *" [dict get $runs run]] \
        [lsort [dict keys [dict get $runs figures]]] [dict size [dict get $runs figures tt]]
} [list 1 [lsort $corners] [llength $swing::variants::figures]]

test runs-2 {a garbled value is an error} -body {
    swing::variants::read_runs [runs_variant garbled "tt isnk_ua = 10" "tt isnk_ua = l0"] $corners
} -returnCodes error -match glob -result {*garbled.txt:*: 'l0.0372' is no finite number}

test runs-3 {a line without its corner is an error} -body {
    swing::variants::read_runs [runs_variant nocorner "tt isnk_ua = " "isnk_ua = "] $corners
} -returnCodes error -match glob -result {*nocorner.txt:*: cannot read the line 'isnk_ua = 10.0372'}

test runs-4 {a figure missing at one corner is an error} -body {
    set text [regsub -line {^ss_cold_low follower_copy_pct = .*\n} [runs_text] {}]
    fileutil::writeFile [file join $scratch missing.txt] $text
    swing::variants::read_runs [file join $scratch missing.txt] $corners
} -returnCodes error -match glob -result {runs: * gives no follower_copy_pct at ss_cold_low}

test runs-5 {a figure given twice, an unknown corner and an unknown figure are errors} {
    set twice [file join $scratch twice.txt]
    fileutil::writeFile $twice "[runs_text]tt isnk_ua = 10\n"
    list [catch {swing::variants::read_runs $twice $corners} one] [string match "*tt isnk_ua is given twice" $one] \
        [catch {swing::variants::read_runs [runs_variant corner "tt isnk_ua" "tt_hot isnk_ua"] $corners} two] \
        [string match "*tt_hot is no locked corner" $two] \
        [catch {swing::variants::read_runs [runs_variant figure "tt isnk_ua" "tt isnk_mA"] $corners} three] \
        [string match "*isnk_mA is no figure of the bench" $three]
} {1 1 1 1 1 1}

test runs-6 {a runs file that names no run, or is missing, is an error} {
    set unnamed [file join $scratch unnamed.txt]
    fileutil::writeFile $unnamed [regsub -all -line {^#.*\n} [runs_text] {}]
    list [catch {swing::variants::read_runs $unnamed $corners} one] [string match "*does not name its run*" $one] \
        [catch {swing::variants::read_runs [file join $scratch nowhere.txt] $corners} two] \
        [string match "runs: cannot read *" $two]
} {1 1 1 1}

# The collector, on run folders written here

# A run folder at a corner with every figure, the deck's in run.log and the post
# script's in post.log
proc run_folder {folder corner {drop ""} {extra ""}} {
    file mkdir [file join $folder $corner]
    set deck {}
    set post {}
    foreach name $swing::variants::figures {
        if {$name eq $drop} {
            continue
        }
        if {[string match *_vmin_v $name] || [string match *_vmax_v $name] || [string match *_swing_v $name]} {
            append post "$name = 0.5\n"
        } else {
            append deck "$name = 1.25\n"
        }
    }
    fileutil::writeFile [file join $folder $corner run.log] "Note: a log line\n$deck$extra"
    fileutil::writeFile [file join $folder $corner post.log] "variants: a note\n$post"
}

test collect-1 {run folders collect into a runs file that reads back} {
    set folder [file join $scratch collect1]
    run_folder $folder tt
    run_folder $folder ss_hot_low
    set out [file join $scratch collect1.txt]
    swing::variants::collect $folder {tt ss_hot_low} $out {{the test run} {a second line}}
    set back [swing::variants::read_runs $out {tt ss_hot_low}]
    list [dict get $back run] [dict get $back figures ss_hot_low highswing_swing_v] \
        [dict get $back figures tt isnk_ua]
} {{the test run} 0.5 1.25}

test collect-2 {a run without its post log is an error} -body {
    set folder [file join $scratch collect2]
    run_folder $folder tt
    file delete [file join $folder tt post.log]
    swing::variants::collect $folder tt [file join $scratch collect2.txt] {run}
} -returnCodes error -match glob -result {collect: cannot read */tt/post.log}

test collect-3 {a figure missing from both logs is an error} -body {
    set folder [file join $scratch collect3]
    run_folder $folder tt stacked_swing_v
    swing::variants::collect $folder tt [file join $scratch collect3.txt] {run}
} -returnCodes error -result {collect: the run at tt prints no stacked_swing_v}

test collect-4 {a figure printed twice is an error} -body {
    set folder [file join $scratch collect4]
    run_folder $folder tt "" "isnk_ua = 10\n"
    swing::variants::collect $folder tt [file join $scratch collect4.txt] {run}
} -returnCodes error -result {collect: tt prints isnk_ua twice}

test collect-5 {a garbled figure is an error} -body {
    set folder [file join $scratch collect5]
    run_folder $folder tt isnk_ua "isnk_ua = 1O.0\n"
    swing::variants::collect $folder tt [file join $scratch collect5.txt] {run}
} -returnCodes error -match glob -result {*run.log, isnk_ua: '1O.0' is no finite number}

# The report

test report-1 {doc/variants.rst is what the committed table and runs give} {
    set text [swing::variants::report $table [swing::limits::corners [file join $root signoff biasgen.limits.toml]] \
        $sizes $runs "make variants" variants_sink.png]
    expr {"$text\n" eq [fileutil::cat [file join $root doc variants.rst]]}
} 1

test report-2 {the plot that the report shows is a PNG beside it} {
    set channel [open [file join $root doc variants_sink.png] rb]
    set head [read $channel 8]
    close $channel
    expr {$head eq "\x89PNG\r\n\x1a\n"}
} 1

file delete -force $scratch
cleanupTests
