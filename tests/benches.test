# Bench guards: each fires on its planted case, and a current far off nominal still
# gives its figures. Every case runs one bench at one corner, without mismatch,
# through signoff sim on a patched copy of the schematic or the bench.

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require fileutil
package require swing

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [fileutil::maketempdir -prefix swing_benches]

# Post scripts of the benches that have one, as in signoff/biasgen.toml
set posts {variants {tclsh benches/variants_window.tcl}}

# Run BENCH at CORNER on copies of the schematic and the bench with PATCH applied
# (a path under tests/, or "" for none), in the benches' short form. Returns the voided flag, the run's log and
# the figures printed by the deck and its post script, as a dict.
proc bench_run {name bench patch {corner tt}} {
    set tree [file join $::scratch $name]
    file mkdir [file join $tree blocks biasgen] [file join $tree benches]
    file copy -force [file join $::root blocks biasgen biasgen.spice] [file join $tree blocks biasgen]
    file copy -force [file join $::root benches $bench.sp] [file join $tree benches]
    if {$patch ne ""} {
        exec patch -s -p1 -d $tree -i [file join $::root tests $patch]
    }
    set config [file join $tree test_$name.toml]
    fileutil::writeFile $config [join [list \
        {include = "signoff/biasgen.limits.toml"} \
        {[library]} \
        {cells = ["biasgen", "mirror_n", "mirror_p"]} \
        {layout = ""} \
        "schematic = \"[file join $tree blocks biasgen biasgen.spice]\"" \
        {[spice]} \
        "include = \[\"[file join $::root benches forms short.sp]\"\]" \
        {[[bench]]} \
        "name = \"$bench\"" \
        "deck = \"[file join $tree benches $bench.sp]\""] \n]\n
    if {[dict exists $::posts $bench]} {
        fileutil::appendToFile $config "post = \"[dict get $::posts $bench]\"\n"
    }

    set here [pwd]
    cd $::root
    catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output
    cd $here
    set runs [file join $::root build signoff test_$name.sim.$bench]
    set log_path [file join $runs spec $bench $corner run.log]
    set log [expr {[file exists $log_path] ? [fileutil::cat $log_path] : ""}]
    set post_path [file join $runs spec $bench $corner post.log]
    if {[file exists $post_path]} {
        append log [fileutil::cat $post_path]
    }
    file delete -force $runs

    set figures [dict create]
    foreach {-> figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $figure $value
    }
    set voided [regexp "$bench $corner: ngspice: " $output]
    return [dict create voided $voided log $log figures $figures output $output]
}

# The voided flag and whether the log holds a message
proc void_says {result message} {
    list [dict get $result voided] [string match *$message* [dict get $result log]]
}

proc figure {result name} {
    dict get [dict get $result figures] $name
}

# Clean schematic

test clean-1 {the rout bench runs on the schematic and voids nothing} -body {
    set result [bench_run clean rout ""]
    list [dict get $result voided] [dict exists [dict get $result figures] sink_mohm] \
        [expr {abs([figure $result isnk_ua] - 10) < 0.5}]
} -result {0 1 1}

# Each guard of the operating point

test guard-1 {RS held at 0.5 V voids the run} -body {
    void_says [bench_run rs rout faults/guard_rs.patch] "guard: RS outside 0 to 0.3 V"
} -result {1 1}

test guard-2 {VCP held below VSS voids the run} -body {
    void_says [bench_run below rout faults/guard_below.patch] "guard: a bias node below VSS"
} -result {1 1}

test guard-3 {VCN held above VDD voids the run} -body {
    void_says [bench_run above rout faults/guard_above.patch] "guard: a bias node above VDD"
} -result {1 1}

# Both outputs open, in every bench
foreach bench {compliance rout line psr ripple startup mismatch noise variants} {
    test guard-open-$bench "outputs that carry no current void the $bench bench" -body {
        void_says [bench_run open_$bench $bench faults/guard_open.patch] \
            "guard: an output under 1 % of nominal, a dead solution"
    } -result {1 1}
}

# The two other styles of the variants bench

test variants-1 {the variants bench runs on the schematic with every figure, and says which outputs starved} -body {
    set result [bench_run variants_clean variants ""]
    set names [lsort [dict keys [dict get $result figures]]]
    list [dict get $result voided] [llength $names] \
        [expr {$names eq [lsort $swing::variants::figures]}] \
        [regexp -all {variants: the \w+ source carries [^\n]* so it has no window} [dict get $result log]]
} -result {0 23 1 2}

test guard-style-1 {a node of the stacked cascode held below VSS voids the variants run} -body {
    void_says [bench_run style_below variants faults/guard_style_below.patch] \
        "guard: a node of the stacked cascode outside the rails"
} -result {1 1}

test guard-style-2 {a node of the source-follower style held above VDD voids the variants run} -body {
    void_says [bench_run style_above variants faults/guard_style_above.patch] \
        "guard: a node of the source-follower style outside the rails"
} -result {1 1}

# Guards of the sweeps

test guard-sweep-1 {RS pushed out of range below 0.6 V voids the compliance sweep, not the op} -body {
    set result [bench_run sweep compliance faults/guard_sweep.patch]
    concat [void_says $result "guard: RS outside 0 to 0.3 V"] \
        [dict exists [dict get $result figures] isnk_ua] \
        [dict exists [dict get $result figures] sink_err_pct]
} -result {1 1 1 0}

test guard-ramp-1 {RS pushed out of range above 1.9 V voids the line ramp, not the op} -body {
    set result [bench_run ramp line faults/guard_ramp.patch]
    concat [void_says $result "guard: RS outside 0 to 0.3 V"] \
        [dict exists [dict get $result figures] isnk_ua] \
        [dict exists [dict get $result figures] sink_pct]
} -result {1 1 1 0}

# A false solution that rough nodesets reach
# The fixed nodesets of the design review land on the xhigh_po model's false
# solution at ff_hot_high, and the guard stops the run.
test guard-false-1 {fixed tt nodesets at ff_hot_high reach a false solution that the guard voids} -body {
    void_says [bench_run false rout cases/benches/tt_nodesets.patch ff_hot_high] \
        "guard: RS outside 0 to 0.3 V"
} -result {1 1}

# Start-up transient checks

test jump-1 {a 10.3 MHz ripple on the sink voids the startup run on the jump check} -body {
    void_says [bench_run ringing startup faults/ringing.patch] \
        "startup: a jump over 1 % in the last microsecond"
} -result {1 1}

test jump-2 {the same ripple voids the line run on its step-to-step check} -body {
    void_says [bench_run ringing_line line faults/ringing.patch] \
        "line: a jump over 1 % between two steps of the ramp"
} -result {1 1}

# The short form's window is 15 us from 0 V, so an output that never settles reads
# 14 us after the ramp.
test settle-1 {a sink that drifts away reads the whole window and says so} -body {
    set result [bench_run drifting startup faults/drifting.patch]
    list [dict get $result voided] [figure $result sink_t90_us] \
        [string match "*the sink is outside 10 %*" [dict get $result log]] \
        [expr {[figure $result source_t90_us] < 10}]
} -result {0 14 1 1}

test slow-1 {without injectors a 1 ms ramp leaves the generator off while a 1 us ramp starts it} -body {
    set result [bench_run slow startup faults/no_injectors.patch]
    list [dict get $result voided] [expr {[figure $result slow_isnk_ua] < 0.1}] \
        [expr {[figure $result slow_isrc_ua] < 0.1}] [expr {abs([figure $result isnk_ua] - 10) < 0.5}]
} -result {0 1 1 1}

test slow-2 {with the injectors the slow start reaches the operating point} -body {
    set result [bench_run slow_clean startup ""]
    list [dict get $result voided] [expr {abs([figure $result slow_isnk_ua] - [figure $result isnk_ua]) < 0.01}] \
        [expr {abs([figure $result slow_isrc_ua] - [figure $result isrc_ua]) < 0.01}]
} -result {0 1 1}

test noise-settle-1 {a sink that drifts through every clock run voids the noise run} -body {
    void_says [bench_run noise_drifting noise faults/drifting.patch] \
        "noise: the period averages still drift after 3 us"
} -result {1 1}

# A fault that slows the start
# Under the ramp's 2 us steps a 1 us power-up left the generator with unit-size
# bias diodes off for most of the ramp at ss_res_low, and the dead guard voided it.
test line-fault-1 {with the quarter-diode fault the line bench gives its figure at ss_res_low} -body {
    set result [bench_run quarter_line line faults/quarter_diode.patch ss_res_low]
    list [dict get $result voided] [expr {[figure $result sink_pct] > 1 && [figure $result sink_pct] < 3}]
} -result {0 1}

# Currents far off nominal

test five-1 {five times the nominal current still gives the line figure} -body {
    set result [bench_run five line cases/benches/five_times.patch]
    list [dict get $result voided] [expr {[figure $result isnk_ua] > 45 && [figure $result isnk_ua] < 55}] \
        [expr {[figure $result isrc_ua] > 45 && [figure $result isrc_ua] < 55}] \
        [string is double -strict [figure $result sink_pct]] \
        [string is double -strict [figure $result source_pct]]
} -result {0 1 1 1 1}

file delete -force $scratch
cleanupTests
