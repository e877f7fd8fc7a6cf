# Hand analysis: the notes' formulas, the device table, the budgets and their checks,
# and the hand figures against simulation

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases analysis]
set limits [file join $root signoff biasgen.limits.toml]
set table_path [file join $cases devices.table]
set sizes [swing::analysis::sizes [file join $root blocks biasgen devices.spice]]
set table [swing::analysis::read_table $table_path]
set scratch [fileutil::maketempdir -prefix swing_analysis]

proc write_text {path text} {
    fileutil::writeFile $path $text
    return $path
}

proc near {value want tolerance} {
    expr {abs($value - $want) <= $tolerance}
}

set table_text [fileutil::cat $table_path]

# A copy of the device table with one line changed, dropped or repeated
proc table_variant {name from to} {
    write_text [file join $::scratch $name.table] [string map [list $from $to] $::table_text]
}

# The error that reading a variant of the table gives
proc table_error {path} {
    if {![catch {swing::analysis::read_table $path} message]} {
        return "read without error"
    }
    return $message
}

set first_point [lindex [regexp -inline -line {^point tt n unit 10 0 .*$} $table_text] 0]
set first_drain [lindex [regexp -inline -line {^drain tt p 2.5 125 .*$} $table_text] 0]

# Formulas of the notes

test notes-1 {the high-swing swing with the notes' numbers is 0.8 V} {
    near [swing::analysis::high_swing 1.2 0.1] 0.8 1e-12
} 1

test notes-2 {the stacked-cascode swing with the notes' numbers is -0.2 V} {
    near [swing::analysis::stacked_swing 1.2 0.5 -0.5 0.1] -0.2 1e-12
} 1

test notes-3 {the follower bias needs 1.3 V with the notes' numbers} {
    near [swing::analysis::follower_headroom 0.5 0.1] 1.3 1e-12
} 1

test notes-4 {the beta multiplier's current at K = 4} {
    near [swing::analysis::bmr_current 100e-6 10 10e3 4] 5e-6 1e-18
} 1

test notes-5 {g_m = 1/R at K = 4, from the formula and from the square law at the current} {
    set current [swing::analysis::bmr_current 250e-6 8 6e3 4]
    list [near [expr {[swing::analysis::bmr_gm 6e3 4] * 6e3}] 1.0 1e-12] \
        [near [expr {[swing::analysis::square_gm 250e-6 8 $current] * 6e3}] 1.0 1e-12]
} {1 1}

test notes-6 {g_m R is 4/3 at K = 9} {
    near [expr {[swing::analysis::bmr_gm 6e3 9] * 6e3}] [expr {4.0 / 3}] 1e-12
} 1

test notes-7 {the error term in its three forms, and the notes' term 2 lambda V_OV off the first order} {
    set exact [swing::analysis::copy_exact 0.1 0.5 0.1]
    set notes [swing::analysis::copy_notes 0.1 0.5 0.1]
    set first [swing::analysis::copy_first 0.1 0.5]
    list [near $exact [expr {1.01 / 1.06}] 1e-12] [near $notes 0.97 1e-12] [near $first 0.95 1e-12] \
        [near [expr {$notes - $first}] [expr {2 * 0.1 * 0.1}] 1e-12]
} {1 1 1 1}

test notes-8 {the beta multiplier refuses R = 0 and K = 1} {
    list [catch {swing::analysis::bmr_current 100e-6 10 0 4}] [catch {swing::analysis::bmr_gm 1e3 1}]
} {1 1}

# Numerical tools

test interpolate-1 {interpolation holds the grid values and runs linearly between them} {
    list [swing::analysis::interpolate {1 2 4} {10 20 40} 2 t] [swing::analysis::interpolate {1 2 4} {10 20 40} 3 t]
} {20.0 30.0}

test interpolate-2 {interpolation in ln x lands half way at the geometric mean} {
    near [swing::analysis::interpolate {1 4} {0 1} 2 t log] 0.5 1e-12
} 1

test interpolate-3 {a value past either end of the table is an error} {
    list [catch {swing::analysis::interpolate {1 2 4} {1 2 3} 4.01 t}] \
        [catch {swing::analysis::interpolate {1 2 4} {1 2 3} 0.99 t}]
} {1 1}

test bisect-1 {bisection finds the root} {
    near [swing::analysis::bisect {apply {x {expr {$x * $x - 2}}}} 0.0 2.0 t] [expr {sqrt(2)}] 1e-12
} 1

test bisect-2 {no change of sign is an error that names the search} -body {
    swing::analysis::bisect {apply {x {expr {$x * $x + 1}}}} 0.0 2.0 "the test root"
} -returnCodes error -result {the test root: no solution between 0.0 and 2.0}

test body-1 {the body-effect fit gives back gamma and 2 phi_F} {
    set rise100 [swing::analysis::body_rise 0.45 0.8 0.1]
    set rise400 [swing::analysis::body_rise 0.45 0.8 0.4]
    lassign [swing::analysis::body_fit $rise100 $rise400 t] gamma twophi
    list [near $gamma 0.45 1e-9] [near $twophi 0.8 1e-9]
} {1 1}

test body-2 {rises that no square-root law gives are an error} {
    list [catch {swing::analysis::body_fit 0.01 0.05 t}] [catch {swing::analysis::body_fit 0.01 0.019 t}] \
        [catch {swing::analysis::body_fit 0 0.01 t}] [catch {swing::analysis::body_fit -0.01 0.02 t}]
} {1 1 1 1}

# Limits file

test limits-1 {the locked limits give the ten corners in order} {
    set corners [swing::limits::corners $limits]
    list [dict keys $corners] [dict get $corners tt vdd] [dict get $corners ss_cold_low temp]
} {{tt ss_hot_low ss_cold_low ff_cold_high ff_hot_high ff_hot_low sf_cold_low fs_hot_high ss_res_low ff_res_high} 1.80 -40}

test limits-2 {the locked limits give every row of the specification} {
    llength [dict get [swing::limits::read $limits] spec]
} 18

proc limits_error {text} {
    set path [write_text [file join $::scratch limits.toml] $text]
    if {![catch {swing::limits::read $path} message]} {
        return "read without error"
    }
    return [string range $message [string length $path] end]
}

set corner_text "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 27\n"

test limits-3 {a small limits file reads} {
    dict get [swing::limits::corners [write_text [file join $scratch small.toml] $corner_text]] tt
} {name tt process tt vdd 1.80 temp 27}

test limits-4 {an unknown table is an error} {
    limits_error "$corner_text\n\[\[corners\]\]\nname = \"x\"\n"
} {:9: unknown table [[corners]]}

test limits-5 {a line without a value is an error} {
    limits_error [string map {"vdd = 1.80" "vdd 1.80"} $corner_text]
} {:6: cannot read the line 'vdd 1.80'}

test limits-6 {an unquoted word is no value} {
    limits_error [string map {{process = "tt"} {process = tt}} $corner_text]
} {:5: cannot read the value 'tt'}

test limits-7 {a key given twice is an error} {
    limits_error "${corner_text}temp = 27\n"
} {:8: temp is given twice}

test limits-8 {a corner without its supply is an error} {
    limits_error [string map {"vdd = 1.80\n" ""} $corner_text]
} {:3: the corner has no vdd}

test limits-9 {a corner given twice is an error} {
    limits_error "$corner_text\n[string range $corner_text [string first {[[} $corner_text] end]"
} {:9: corner tt is given twice}

test limits-10 {nan is no value} {
    limits_error [string map {"vdd = 1.80" "vdd = nan"} $corner_text]
} {:6: cannot read the value 'nan'}

test limits-11 {a file without a corner is an error} -body {
    swing::limits::read [write_text [file join $scratch bare.toml] "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {limits: * has no corner}

test limits-12 {a missing file is an error} -body {
    swing::limits::read [file join $scratch none.toml]
} -returnCodes error -match glob -result {limits: cannot read *none.toml}

# Device table

test table-1 {the committed table holds every locked corner at its supply and temperature} {
    swing::analysis::check_corners $table [swing::limits::corners $limits]
    list [dict size [dict get $table corner]] [dict get $table avt n] [dict get $table avt p]
} {10 3.356e-03 5.856e-03}

test table-2 {the committed table names its run and commit} {
    list [string match "signoff sim signoff/biasgen.toml devices *" [dict get $table run]] \
        [regexp {^[0-9a-f]{7}$} [dict get $table commit]]
} {1 1}

test table-3 {a missing table is an error} {
    table_error [file join $scratch none.table]
} "device table: cannot read [file join $scratch none.table]"

test table-4 {a garbled number is an error} {
    string match "*'0.6276x' is no finite number" \
        [table_error [table_variant garbled " 0.627607 " " 0.6276x "]]
} 1

test table-5 {nan is no number} {
    string match "*'nan' is no finite number" [table_error [table_variant nan " 0.627607 " " nan "]]
} 1

test table-6 {a missing point is an error} -match glob -body {
    table_error [table_variant missing "$first_point\n" ""]
} -result {device table: */missing.table misses n unit at 10 uA and 0 mV at tt}

test table-7 {a point given twice is an error} {
    string match "*the point tt n unit 10 0 is given twice" \
        [table_error [table_variant twice "$first_point\n" "$first_point\n$first_point\n"]]
} 1

test table-8 {an unknown line is an error} {
    string match "*cannot read the line 'spoint tt n unit 10 0 *'" \
        [table_error [table_variant unknown "$first_point\n" "s$first_point\n"]]
} 1

test table-9 {a point with a figure missing is an error} {
    string match "*a point has 13 fields, not 12" \
        [table_error [table_variant short $first_point [join [lrange $first_point 0 end-1] " "]]]
} 1

test table-10 {a point that carries another current is an error} {
    string match "*the point carries 1.1E-05 A, not 10 uA" \
        [table_error [table_variant current $first_point [join [lreplace $first_point end end 1.1E-05] " "]]]
} 1

test table-11 {a table that names no run is an error} {
    string match "*names no run" [table_error [table_variant norun "\nrun " "\n# run "]]
} 1

test table-12 {a table without the pfet's mismatch constant is an error} {
    string match "*gives no mismatch constant of the p device" [table_error [table_variant noavt "\navt p " "\n# avt p "]]
} 1

test table-13 {a missing drain point is an error} {
    string match "*misses the p unit at 2.5 uA and 125 mV of drain at tt" \
        [table_error [table_variant nodrain "$first_drain\n" ""]]
} 1

test table-14 {a table without a locked corner fails the corner check} -body {
    set text [join [lsearch -all -inline -not -regexp [split $table_text \n] {^(point|drain|corner) ff_res_high }] \n]
    set short [swing::analysis::read_table [write_text [file join $scratch short.table] $text]]
    swing::analysis::check_corners $short [swing::limits::corners $limits]
} -returnCodes error -result {device table: no corner ff_res_high}

test table-15 {a corner at another supply than the limits' fails the corner check} -body {
    set other [swing::analysis::read_table [table_variant supply "corner tt vdd 1.80 " "corner tt vdd 1.98 "]]
    swing::analysis::check_corners $other [swing::limits::corners $limits]
} -returnCodes error -result {device table: corner tt has vdd 1.98, the limits 1.80}

# Collecting the table from run logs

# Run logs of two corners as the devices bench prints them, from the committed table
proc write_logs {dir {edit {}}} {
    foreach corner {tt ss_hot_low} {
        set lines {}
        foreach line [split $::table_text \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 1] ne $corner} {
                continue
            }
            switch -- [lindex $fields 0] {
                corner {
                    lappend lines "r_ohm = [lindex $fields 7]"
                }
                point {
                    lassign $fields - - type geometry current bias
                    foreach figure $swing::analysis::figures value [lrange $fields 6 end] {
                        lappend lines "${type}_${geometry}_[swing::analysis::token $current]_sb${bias}_$figure = $value"
                    }
                }
                drain {
                    lassign $fields - - type current drain gds id
                    set prefix ${type}_unit_[swing::analysis::token $current]_vds$drain
                    lappend lines "${prefix}_gds = $gds" "${prefix}_id = $id"
                }
            }
        }
        set text "Note: an ngspice line\n[join $lines \n]\n"
        if {[llength $edit]} {
            set text [string map $edit $text]
        }
        file mkdir [file join $dir $corner]
        write_text [file join $dir $corner run.log] $text
    }
}

set two_corners [dict filter [swing::limits::corners $limits] key tt ss_hot_low]
set kit_models [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]

proc collect_error {name edit} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    write_logs $dir $edit
    if {![catch {swing::analysis::collect $dir $::two_corners [file join $dir out.table] \
            {"run test" "commit 0000000"} $::kit_models} message]} {
        return "collected without error"
    }
    return $message
}

test collect-1 {logs collect into a table that reads back to the same figures} {
    set dir [file join $scratch logs]
    file delete -force $dir
    write_logs $dir
    swing::analysis::collect $dir $two_corners [file join $dir out.table] {"run test" "commit 0000000"} $kit_models
    set back [swing::analysis::read_table [file join $dir out.table]]
    list [dict keys [dict get $back corner]] \
        [dict get $back point {ss_hot_low p cascode 16 400}] [dict get $table point {ss_hot_low p cascode 16 400}] \
        [dict get $back drain {tt n 6 75}] [dict get $table drain {tt n 6 75}] [dict get $back avt n]
} [list {tt ss_hot_low} [dict get $table point {ss_hot_low p cascode 16 400}] \
    [dict get $table point {ss_hot_low p cascode 16 400}] [dict get $table drain {tt n 6 75}] \
    [dict get $table drain {tt n 6 75}] 3.356e-03]

test collect-2 {a log without one figure is an error} {
    string match "collect: */tt/run.log does not print p_quarter_4_sb100_gm" \
        [collect_error missing {"p_quarter_4_sb100_gm =" "x_gm ="}]
} 1

test collect-3 {a figure printed twice is an error} {
    string match "*: r_ohm is printed twice" [collect_error twice {"r_ohm = " "r_ohm = 1\nr_ohm = "}]
} 1

test collect-4 {a figure the table has no place for is an error} {
    string match "collect: * prints figures the table has no place for: n_unit_3_sb0_vgs" \
        [collect_error extra {"r_ohm = " "n_unit_3_sb0_vgs = 0.6\nr_ohm = "}]
} 1

test collect-5 {a value that is no number is an error} {
    string match "*: '5.8e3x' is no finite number" [collect_error garbled {"Note: an ngspice line" "r_ohm = 5.8e3x"}]
} 1

test collect-6 {a corner without its run log is an error} -body {
    set dir [file join $scratch nolog]
    file delete -force $dir
    write_logs $dir
    file delete [file join $dir ss_hot_low run.log]
    swing::analysis::collect $dir $two_corners [file join $dir out.table] {"run test" "commit 0"} $kit_models
} -returnCodes error -match glob -result {collect: no run log of corner ss_hot_low *}

test collect-7 {kit models without the mismatch constant are an error} -body {
    swing::analysis::mismatch_constant [write_text [file join $scratch models.spice] ".param\n+ sw_mm_cmim = 4.7e-03\n"] \
        sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {collect: *models.spice gives no sw_mm_vth0 of sky130_fd_pr__nfet_01v8}

test collect-8 {missing kit models are an error} -body {
    swing::analysis::mismatch_constant [file join $scratch none.spice] sky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {collect: cannot read *none.spice}

# Sizes

test sizes-1 {the device cells give the generator's geometries and R} {
    list [dict get $sizes n_unit] [dict get $sizes p_quarter] [dict get $sizes r]
} {{w 40 l 5 nf 8} {w 20 l 5 nf 4} {2.0 2.0}}

test sizes-2 {a device cell without its length is an error} -body {
    set text [fileutil::cat [file join $root blocks biasgen devices.spice]]
    swing::analysis::sizes [write_text [file join $scratch devices.spice] [string map {"w=20 l=5 nf=4" "w=20 nf=4"} $text]]
} -returnCodes error -match glob -result {sizes: dev_p_quarter in * gives no l}

# Budgets of the design

set budget_tt [swing::analysis::budget $table tt $sizes]

test budget-1 {R for 10 uA at tt} {
    near [swing::analysis::resistor_for $table tt 10e-6] 6003 30
} 1

test budget-2 {the drawn R delivers 10 uA at tt, 16 uA hot and 7 uA cold} {
    set currents {}
    foreach corner {tt ff_hot_high ss_cold_low} {
        lappend currents [format %.1f [expr {1e6 * [swing::analysis::delivered $table $corner \
            [dict get $table corner $corner r_ohm]]}]]
    }
    set currents
} {10.0 16.2 6.9}

test budget-3 {the design meets every budget at every locked corner} {
    set found {}
    foreach corner [dict keys [dict get $table corner]] {
        set budget [swing::analysis::budget $table $corner $sizes]
        lappend found {*}[swing::analysis::findings $budget \
            [swing::analysis::headroom $table $corner $sizes [dict get $budget current]]]
    }
    set found
} {}

# A budget and headroom of one corner, every figure 1 mV, 0.001 % or 0.01 MOhm inside
# its limit, to be pushed just past one limit at a time
set base_budget [dict create corner test \
    devices [dict create MN1 {vds 0.101 vdsat 0.1 margin 0.001} MP3 {vds 0.131 vdsat 0.13 margin 0.001}] \
    knee_sink 0.399 knee_source 0.399 rout {sink 20.01e6 source 20.01e6} sigma {sink 0.699 source 0.699}]
set base_headroom {current 10e-6 bmr_left 0.001 bmr_right 0.001 feed_vcn 0.001 feed_vcp 0.001}

# A copy of a dict with one value changed
proc changed {value args} {
    dict set value {*}$args
    return $value
}

test findings-1 {figures just inside every limit give no finding} {
    swing::analysis::findings $base_budget $base_headroom
} {}

test findings-2 {a mirror device 1 mV below V_dsat is flagged} {
    swing::analysis::findings [changed $base_budget devices MN1 {vds 0.099 vdsat 0.1 margin -0.001}] $base_headroom
} {{test: MN1 runs at V_DS 99.0 mV, 1.0 mV below V_dsat}}

test findings-3 {a branch with 1 mV too little headroom is flagged} {
    swing::analysis::findings $base_budget [changed $base_headroom feed_vcp -0.001]
} {{test: the MPB diode over MN5 lacks 1.0 mV of headroom at 1.62 V}}

test findings-4 {a knee 1 mV past 0.4 V is flagged, on either output} {
    list [swing::analysis::findings [changed $base_budget knee_sink 0.401] $base_headroom] \
        [swing::analysis::findings [changed $base_budget knee_source 0.401] $base_headroom]
} {{{test: the sink's compliance knee lies 401.0 mV from its rail, past 400 mV}} {{test: the source's compliance knee lies 401.0 mV from its rail, past 400 mV}}}

test findings-5 {R_out just under 20 MOhm is flagged} {
    swing::analysis::findings [changed $base_budget rout source 19.99e6] $base_headroom
} {{test: the source's R_out is 19.99 MOhm, under 20 MOhm}}

test findings-6 {a sigma just over 0.7 % is flagged} {
    swing::analysis::findings [changed $base_budget sigma sink 0.701] $base_headroom
} {{test: the sink mirror's sigma is 0.701 %, over 0.7 %}}

test worst-1 {the least of unequal values, given in both orders} {
    list [swing::analysis::worst {a 0.2 b 0.1}] [swing::analysis::worst {b 0.1 a 0.2}]
} {{b 0.1} {b 0.1}}

test worst-2 {the greatest of unequal values, given in both orders} {
    list [swing::analysis::worst {a 0.2 b 0.1} greatest] [swing::analysis::worst {b 0.1 a 0.2} greatest]
} {{a 0.2} {a 0.2}}

test worst-3 {a tie goes to the first corner} {
    swing::analysis::worst {a 0.1 b 0.1}
} {a 0.1}

test worst-4 {no values, or an unknown sense, is an error} {
    list [catch {swing::analysis::worst {}}] [catch {swing::analysis::worst {a 1} most}]
} {1 1}

# Hand figures against the schematic runs at tt

set core [swing::report::read_results [file join $cases core_tt.txt]]
set mismatch [swing::report::read_results [file join $cases core_mismatch_tt.txt]]
set comparison [swing::report::comparison $table $sizes $core $mismatch]

# Rows of a kind whose hand figure lies outside the tolerance of the simulated one
proc outside {kind check} {
    set rows {}
    foreach row $::comparison {
        lassign $row rowkind name hand simulated
        if {$rowkind eq $kind && ![apply [list {hand simulated} $check] $hand $simulated]} {
            lappend rows [list $name $hand $simulated]
        }
    }
    return $rows
}

test compare-1 {each kind of figure is compared} {
    lsort -unique [lmap row $comparison {lindex $row 0}]
} {R_out {V_DS margin} current headroom knee {node voltage} sigma}

test compare-2 {the currents agree within 2 %} {
    outside current {expr {abs($hand / $simulated - 1) < 0.02}}
} {}

test compare-3 {the node voltages agree within 5 mV} {
    outside "node voltage" {expr {abs($hand - $simulated) < 0.005}}
} {}

test compare-4 {the V_DS margins agree within 5 mV} {
    outside "V_DS margin" {expr {abs($hand - $simulated) < 0.005}}
} {}

test compare-5 {the headroom at 1.62 V agrees within 5 mV} {
    outside headroom {expr {abs($hand - $simulated) < 0.005}}
} {}

test compare-6 {the knees agree within 5 mV} {
    outside knee {expr {abs($hand - $simulated) < 0.005}}
} {}

test compare-7 {R_out agrees within a factor of 1.5} {
    outside R_out {expr {$hand / $simulated < 1.5 && $simulated / $hand < 1.5}}
} {}

test compare-8 {the Pelgrom sigma agrees with 50 samples within a third} {
    outside sigma {expr {$hand / $simulated < 1.33 && $simulated / $hand < 1.33}}
} {}

test results-1 {a results file without its run line is an error} -body {
    swing::report::read_results [write_text [file join $scratch results.txt] "isnk_ua = 10\n"]
} -returnCodes error -match glob -result {results: * does not name its run on its first line}

test results-2 {a garbled results line is an error} -body {
    swing::report::read_results [write_text [file join $scratch results.txt] "# run\nisnk_ua: 10\n"]
} -returnCodes error -match glob -result {*:2: cannot read the line 'isnk_ua: 10'}

test results-3 {a figure missing from a run, or printed twice, is an error} {
    set results [swing::report::read_results [write_text [file join $scratch results.txt] "# run\na = 1\na = 2\n"]]
    list [catch {swing::report::figure $results a} one] $one [catch {swing::report::figure $results b} two] $two
} {1 {results: the run 'run' prints a 2 times} 1 {results: the run 'run' prints no b}}

test report-1 {a report row with a cell too few is an error} -body {
    swing::report::table {a b} {{1 2} {3}}
} -returnCodes error -result {report: a row has 1 cells, the header 2}

test report-2 {doc/analysis.rst is what the committed table and runs give} {
    set text [swing::report::analysis $table [swing::limits::corners $limits] $sizes $core $mismatch "make analysis"]
    expr {"$text\n" eq [fileutil::cat [file join $root doc analysis.rst]]}
} 1

# The runner of the core benches

test runner-1 {the core runner fails when a figure of the core bench is printed garbled} -body {
    set tree [file join $scratch tree]
    file mkdir $tree
    foreach path [split [exec git -C $root ls-files] \n] {
        file mkdir [file join $tree [file dirname $path]]
        file copy [file join $root $path] [file join $tree $path]
    }
    set deck [file join $tree benches core.sp]
    write_text $deck [string map {{echo "rs = $&rs"} {echo "rs = $&rs V"}} [fileutil::cat $deck]]
    exec git -C $tree init -q
    exec git -C $tree add -A
    exec git -C $tree -c user.name=test -c user.email=test@localhost commit -qm tree
    set here [pwd]
    cd $tree
    set status [catch {exec bash benches/run_core.sh out 2>@1} output]
    cd $here
    list $status [regexp {run_core: rs missing from} $output] [file exists [file join $tree out core_tt.txt]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
