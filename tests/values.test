# The values bench at tt on the extracted cells, against the hand figures of the procs

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set grid [swing::read_grid [file join $root cells primitives.txt]]

# Figures of the summary line that signoff sim prints for a bench at one corner. A
# figure printed more than once stands there as its least and greatest, LEAST..MOST,
# and is kept as that pair. A missing line, or a figure that is no number, is an error.
proc bench_figures {output bench corner} {
    set line ""
    foreach candidate [split $output \n] {
        if {[string match "$bench $corner: *" $candidate]} {
            set line [string range $candidate [string length "$bench $corner: "] end]
        }
    }
    if {$line eq ""} {
        error "no figures of $bench at $corner in:\n$output"
    }
    set figures [dict create]
    foreach item [split $line ,] {
        set item [string trim $item]
        if {![regexp {^([A-Za-z0-9_]+)=(\S+)$} $item -> name value]} {
            error "\"$item\" is not a figure"
        }
        set numbers [split [string map {.. |} $value] |]
        foreach number $numbers {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $number] || [llength $numbers] > 2} {
                error "figure $name: \"$value\" is not a number"
            }
        }
        dict set figures $name $numbers
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the bench printed no $name"
    }
    return [dict get $figures $name]
}

# Nominals typed into the deck as .csparam NAME = VALUE, the prefixes of ngspice read
proc deck_nominals {path} {
    set nominals [dict create]
    foreach line [split [fileutil::cat $path] \n] {
        if {![regexp {^\.csparam\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach {name equals value} [regsub -all {\s*=\s*} $rest { = }] {
            if {$equals ne "=" || ![regexp {^([0-9.eE+-]+)(p?)$} $value -> number prefix]} {
                error "$path: \"$line\" is not a list of NAME = VALUE"
            }
            dict set nominals $name [expr {$number * ($prefix eq "p" ? 1e-12 : 1.0)}]
        }
    }
    return $nominals
}

proc plan_of {cell} {
    global grid
    foreach entry $grid {
        lassign $entry name primitive parameters
        if {$name eq $cell} {
            return [swing::plan_$primitive $cell {*}$parameters]
        }
    }
    error "no cell $cell in the grid"
}

# Parsing
test bench_figures-parses {} -body {
    bench_figures "noise\nvalues tt: a_kohm=6.0941, b=1e-3\nmore" values tt
} -result {a_kohm 6.0941 b 1e-3}

test bench_figures-range {} -body {
    bench_figures "values tt: a=0.004..0.008, b=2" values tt
} -result {a {0.004 0.008} b 2}

test bench_figures-garbled-range {} -body {
    bench_figures "values tt: a=0.004..x" values tt
} -returnCodes error -result {figure a: "0.004..x" is not a number}

test bench_figures-no-line {} -body {
    bench_figures "values ss_hot_low: a=1" values tt
} -returnCodes error -match glob -result {no figures of values at tt in:*}

test bench_figures-garbled-item {} -body {
    bench_figures "values tt: a=1, b" values tt
} -returnCodes error -result {"b" is not a figure}

test bench_figures-not-a-number {} -body {
    bench_figures "values tt: a=nan" values tt
} -returnCodes error -result {figure a: "nan" is not a number}

test figure-missing {} -body {
    figure {a 1} res_2s_kohm
} -returnCodes error -result {the bench printed no res_2s_kohm}

test deck_nominals-garbled {} -setup {
    set path [fileutil::tempfile]
    fileutil::writeFile $path ".csparam r2s = 6k\n"
} -body {
    deck_nominals $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*is not a list of NAME = VALUE}

# The deck's nominals are the procs' own
test deck-nominals-are-the-procs {} -body {
    set deck [deck_nominals [file join $root benches values.sp]]
    set off {}
    foreach {name cell} {r2s res_xp_2s r4s res_xp_4s r4p res_xp_4p c1u decap_1u c4u decap_4u} {
        set nominal [dict get [plan_of $cell] nominal]
        if {![dict exists $deck $name] || abs([dict get $deck $name] / $nominal - 1) > 1e-4} {
            lappend off $name
        }
    }
    set off
} -result {}

# One run of the bench at tt on the extracted cells
set output ""
if {[catch {exec signoff sim signoff/primitives.toml values --corner tt 2>@1} output]} {
    set output "signoff sim failed: $output"
}

test values-resistance {} -body {
    set figures [bench_figures $output values tt]
    set result {}
    foreach {name cell} {res_2s_kohm res_xp_2s res_4s_kohm res_xp_4s res_4p_kohm res_xp_4p} {
        set ratio [expr {[figure $figures $name] * 1e3 / [dict get [plan_of $cell] nominal]}]
        lappend result $cell [expr {abs($ratio - 1) < 0.005}]
    }
    set result
} -result {res_xp_2s 1 res_xp_4s 1 res_xp_4p 1}

# Magic's extraction counts metal 4 over metal 3 across each MiM unit, about 4.2 %
# more than the kit's model gives, so the capacitance is held within 5 %
test values-capacitance {} -body {
    set figures [bench_figures $output values tt]
    set result {}
    foreach {name cell} {cap_1u_pf decap_1u cap_4u_pf decap_4u} {
        set ratio [expr {[figure $figures $name] * 1e-12 / [dict get [plan_of $cell] nominal]}]
        lappend result $cell [expr {$ratio > 1.0 && $ratio < 1.05}]
    }
    set result
} -result {decap_1u 1 decap_4u 1}

# The bottom plate is metal 3 over the substrate, the top plate sits above it
test values-plates {} -body {
    set figures [bench_figures $output values tt]
    set bottom [expr {[figure $figures cap_4u_bottom_sub_ff] * 1e-15}]
    set top [expr {[figure $figures cap_4u_top_sub_ff] * 1e-15}]
    set hand [dict get [plan_of decap_4u] bottom_substrate]
    list [expr {abs($bottom / $hand - 1) < 0.02}] [expr {$top < $bottom / 2}]
} -result {1 1}

cleanupTests
