# The decaps bench at tt on the extracted cells, against Cox W L and the kit's device

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set grid [swing::read_grid [file join $root cells primitives.txt]]
set decaps {mosdecap_n_w500_l10 mosdecap_p_w500_l10 mosdecap_n_w20_l2 mosdecap_p_w20_l2 mosdecap_n_w10_l2 mosdecap_p_w10_l2}

# Figures of a run log as cell -> name -> value. A line that is a cell's name opens
# that cell's figures; a figure before any cell, a figure given twice, or a value that
# is no number is an error.
proc cell_figures {text cells} {
    set figures [dict create]
    set cell ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line in $cells} {
            set cell $line
            dict set figures $cell [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> name value]} {
            continue
        }
        if {$cell eq ""} {
            error "figure $name comes before any cell"
        }
        if {![string is double -strict $value] || [string is alpha $value]} {
            error "$cell: figure $name: \"$value\" is not a number"
        }
        if {[dict exists $figures $cell $name]} {
            error "$cell: figure $name is given twice"
        }
        dict set figures $cell $name $value
    }
    foreach cell $cells {
        if {![dict exists $figures $cell]} {
            error "no figures of $cell"
        }
    }
    return $figures
}

proc figure {figures cell name} {
    if {![dict exists $figures $cell $name]} {
        error "$cell: the bench printed no $name"
    }
    return [dict get $figures $cell $name]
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

# Nominals typed into the deck as .csparam NAME = VALUE, with ngspice's p and f
proc deck_nominals {path} {
    set nominals [dict create]
    foreach line [split [fileutil::cat $path] \n] {
        if {![regexp {^\.csparam\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach {name equals value} [regsub -all {\s*=\s*} $rest { = }] {
            if {$equals ne "=" || ![regexp {^([0-9.]+)([pf])$} $value -> number prefix]} {
                error "$path: \"$line\" is not a list of NAME = VALUE"
            }
            dict set nominals $name [expr {$number * ($prefix eq "p" ? 1e-12 : 1e-15)}]
        }
    }
    return $nominals
}

# Readers
test cell_figures-reads {} -body {
    cell_figures "x\nmosdecap_a\nc = 1.5\nd = -2e-3\nmosdecap_b\nc = 3" {mosdecap_a mosdecap_b}
} -result {mosdecap_a {c 1.5 d -2e-3} mosdecap_b {c 3}}

test cell_figures-before-cell {} -body {
    cell_figures "c = 1\nmosdecap_a\nc = 2" {mosdecap_a}
} -returnCodes error -result {figure c comes before any cell}

test cell_figures-garbled {} -body {
    cell_figures "mosdecap_a\nc = 1.2.3" {mosdecap_a}
} -returnCodes error -result {mosdecap_a: figure c: "1.2.3" is not a number}

test cell_figures-nan {} -body {
    cell_figures "mosdecap_a\nc = nan" {mosdecap_a}
} -returnCodes error -result {mosdecap_a: figure c: "nan" is not a number}

test cell_figures-twice {} -body {
    cell_figures "mosdecap_a\nc = 1\nc = 2" {mosdecap_a}
} -returnCodes error -result {mosdecap_a: figure c is given twice}

test cell_figures-missing-cell {} -body {
    cell_figures "mosdecap_a\nc = 1" {mosdecap_a mosdecap_b}
} -returnCodes error -result {no figures of mosdecap_b}

test figure-missing {} -body {
    figure {mosdecap_a {c 1}} mosdecap_a over_model_pct
} -returnCodes error -result {mosdecap_a: the bench printed no over_model_pct}

test deck_nominals-garbled {} -setup {
    set path [fileutil::tempfile]
    fileutil::writeFile $path ".csparam cn = 41.6n\n"
} -body {
    deck_nominals $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*is not a list of NAME = VALUE}

# The deck's nominals are the procs' own
test deck-nominals-are-the-procs {} -body {
    set deck [deck_nominals [file join $root benches decaps.sp]]
    set off {}
    foreach {name cell} {cn500 mosdecap_n_w500_l10 cp500 mosdecap_p_w500_l10 cn20 mosdecap_n_w20_l2 cp20 mosdecap_p_w20_l2 cn10 mosdecap_n_w10_l2 cp10 mosdecap_p_w10_l2} {
        set nominal [dict get [plan_of $cell] nominal]
        if {![dict exists $deck $name] || abs([dict get $deck $name] / $nominal - 1) > 1e-4} {
            lappend off $name
        }
    }
    set off
} -result {}

# The gate fraction of the plan against the size in the committed LEF
test gate-fraction-against-lef {} -body {
    set result {}
    foreach cell $decaps {
        set plan [plan_of $cell]
        set lef [fileutil::cat [file join $root lef $cell.lef]]
        if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $lef -> width height]} {
            error "$cell.lef holds no SIZE"
        }
        set fraction [expr {[dict get $plan gate_area] / ($width * $height)}]
        lappend result $cell [expr {abs($fraction / [dict get $plan gate_fraction] - 1) < 0.01}]
    }
    set result
} -result {mosdecap_n_w500_l10 1 mosdecap_p_w500_l10 1 mosdecap_n_w20_l2 1 mosdecap_p_w20_l2 1 mosdecap_n_w10_l2 1 mosdecap_p_w10_l2 1}

# One run of the bench at tt on the extracted cells
set log [file join $root build signoff primitives.sim.decaps spec decaps tt run.log]
file delete -force $log
set output ""
if {[catch {exec signoff sim signoff/primitives.toml decaps --corner tt 2>@1} output]} {
    set output "signoff sim failed: $output"
}
proc run_figures {} {
    global log decaps output
    if {![file exists $log]} {
        error "no run log of the decaps bench at tt:\n$output"
    }
    return [cell_figures [fileutil::cat $log] $decaps]
}

# Near 0.1 V above threshold the inversion layer takes a fifth to a quarter of Cox, so
# the decaps give 0.7 to 0.9 times the hand figure; half or twice it is a fault
test decaps-against-cox {} -body {
    set figures [run_figures]
    set result {}
    foreach cell $decaps {
        set ratio [expr {[figure $figures $cell mos_cap_pf] * 1e-12 / [dict get [plan_of $cell] nominal]}]
        lappend result $cell [expr {$ratio > 0.7 && $ratio < 0.9}]
    }
    set result
} -result {mosdecap_n_w500_l10 1 mosdecap_p_w500_l10 1 mosdecap_n_w20_l2 1 mosdecap_p_w20_l2 1 mosdecap_n_w10_l2 1 mosdecap_p_w10_l2 1}

# Extraction adds wiring, never takes gate away
test decaps-against-model {} -body {
    set figures [run_figures]
    set result {}
    foreach cell $decaps {
        set over [figure $figures $cell over_model_pct]
        lappend result $cell [expr {$over > 0 && $over < 5}]
    }
    set result
} -result {mosdecap_n_w500_l10 1 mosdecap_p_w500_l10 1 mosdecap_n_w20_l2 1 mosdecap_p_w20_l2 1 mosdecap_n_w10_l2 1 mosdecap_p_w10_l2 1}

# The cells' twenty fingers of 25 um give the capacitance of the generator's ten of 50 um
test decaps-against-generator {} -body {
    set figures [run_figures]
    set result {}
    foreach cell {mosdecap_n_w500_l10 mosdecap_p_w500_l10} {
        set ratio [expr {[figure $figures $cell model_cap_pf] / [figure $figures $cell generator_cap_pf]}]
        lappend result $cell [expr {abs($ratio - 1) < 0.01}]
    }
    set result
} -result {mosdecap_n_w500_l10 1 mosdecap_p_w500_l10 1}

cleanupTests
