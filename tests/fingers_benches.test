# The six short row benches on the finger-level netlist at the ten locked corners,
# through signoff sim, as the extraction will be run: no run may void, and every run
# must print its figures. The line run solved from 0 V without uic must void at
# ss_cold_low in the full form. The mismatch, noise and variants benches run in
# fingers_mismatch.test, fingers_noise_*.test and fingers_variants.test.

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
source [file join [file dirname [file normalize [info script]]] fingers_runs.tcl]

set root $fingers::root
set scratch [fileutil::maketempdir -prefix swing_fingers_benches]
set benches {compliance rout line psr startup ripple}
lassign [fingers::run [file join $scratch rows] $benches {} 0] status output

test finger-corners-1 {the corners are the locked ones, and the two noise files take each once} -body {
    set locked [dict keys [swing::limits::corners [file join $root signoff biasgen.limits.toml]]]
    list [expr {$locked eq [lrange $fingers::corners 0 end]}] \
        [expr {[lsort [concat {*}$fingers::noise_halves]] eq [lsort $fingers::corners]}]
} -result {1 1}

test finger-sim-1 {signoff sim ends without an error on the six benches} -body {
    set status
} -result 0

foreach bench $benches {
    test finger-$bench "the $bench bench runs void-free with every figure at the ten corners" -body {
        fingers::check $output [file join $scratch rows] $bench $fingers::corners 0
    } -result {}
}

test finger-runs-1 {signoff sim ran no bench at a corner that is not locked} -body {
    fingers::extra_runs [file join $scratch rows] $fingers::corners
} -result {}

# The planted bench: the line run solved from 0 V without uic
# It runs in the full form, whose 20 us power-up gives the nodesets with which the
# overflow was found. With the short form's nodesets the same operating point
# converged in a trial run, so whether it overflows is chance, as the design
# review found, and the bench never solves an operating point at 0 V.
test finger-uic-1 {the line run solved from 0 V without uic voids at ss_cold_low on the finger-level netlist} -body {
    set tree [file join $scratch no_uic]
    file mkdir [file join $tree benches]
    file copy [file join $root benches line.sp] [file join $tree benches]
    exec patch -s -p1 -d $tree -i [file join $root tests faults line_without_uic.patch]
    set config [file join $tree no_uic.toml]
    fileutil::writeFile $config [join [list \
        {include = "signoff/biasgen.limits.toml"} \
        {[library]} \
        {cells = ["biasgen", "mirror_n", "mirror_p"]} \
        {layout = ""} \
        "schematic = \"$fingers::netlist\"" \
        {[spice]} \
        "include = \[\"[file join $root benches forms full.sp]\"\]" \
        {[[bench]]} \
        {name = "line"} \
        "deck = \"[file join $tree benches line.sp]\""] \n]\n
    lassign [fingers::sim $config line --corner ss_cold_low --samples 0 --out [file join $tree out]] \
        status output
    list [expr {$status != 0}] [regexp -line {^line ss_cold_low: ngspice: Error: .* out of range} $output]
} -result {1 1}

# The run check itself, on run folders written here: a good log passes, and a void,
# a missing log, a missing figure and a garbled figure each fail
proc write_log {folder run text} {
    file mkdir [file join $folder spec rout $run]
    fileutil::writeFile [file join $folder spec rout $run run.log] $text
}
set good "isnk_ua = 10.04\nisrc_ua = 10.03\nsink_mohm = 26.1\nsource_mohm = 310\n"

test finger-check-1 {a run with every figure gives no problem} -body {
    set folder [file join $scratch check1]
    write_log $folder tt $good
    fingers::check "" $folder rout tt 0
} -result {}

test finger-check-2 {a voided run, a missing log, a missing and a garbled figure are each reported} -body {
    set folder [file join $scratch check2]
    write_log $folder tt $good
    write_log $folder ss_hot_low [string map {"sink_mohm = 26.1\n" ""} $good]
    write_log $folder ff_hot_high [string map {"= 310" "= 3l0"} $good]
    fingers::check "rout tt: ngspice: Error: no convergence" $folder rout \
        {tt ss_hot_low ff_hot_high ss_cold_low} 0
} -result {rout tt voided: Error: no convergence
rout ss_hot_low: no sink_mohm
rout ff_hot_high: source_mohm = 3l0
rout ss_cold_low: no run log}

test finger-check-3 {a missing sample of the mismatch bench is reported} -body {
    set folder [file join $scratch check3]
    file mkdir [file join $folder spec mismatch tt_sample_1]
    fileutil::writeFile [file join $folder spec mismatch tt_sample_1 run.log] \
        "isnk_ua = 10\nisrc_ua = 10\nsink_ratio_pct = 0.1\nsource_ratio_pct = 0.2\n"
    fingers::check "" $folder mismatch tt 2
} -result {mismatch tt_sample_2: no run log}

test finger-check-5 {figures of a post script count from its log, and are missed without it} -body {
    set folder [file join $scratch check5]
    foreach run {tt ss_hot_low} {
        file mkdir [file join $folder spec variants $run]
        fileutil::writeFile [file join $folder spec variants $run run.log] \
            "isnk_ua = 10\nisrc_ua = 10\nfollower_copy_pct = -8.5\nfollower_headroom_v = -0.88\n"
    }
    fileutil::writeFile [file join $folder spec variants tt post.log] \
        "stacked_swing_v = -0.3\nfollower_swing_v = -0.16\nhighswing_swing_v = 1.43\n"
    fingers::check "" $folder variants {tt ss_hot_low} 0
} -result {variants ss_hot_low: no stacked_swing_v
variants ss_hot_low: no follower_swing_v
variants ss_hot_low: no highswing_swing_v}

test finger-check-4 {a run at a corner not asked for is reported} -body {
    set folder [file join $scratch check4]
    write_log $folder tt $good
    write_log $folder tt_hot $good
    fingers::extra_runs $folder {tt}
} -result tt_hot

file delete -force $scratch
cleanupTests
