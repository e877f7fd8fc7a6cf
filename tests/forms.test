# The table of array forms in doc/forms.rst, against a fresh run, the LEF and a hand sum

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root cells forms.tcl]
set scratch [fileutil::maketempdir -prefix swing_forms]
set env(TCLLIBPATH) $root

# Exit status and output of one run of the script
proc forms {args} {
    global script
    set status 0
    if {[catch {exec tclsh $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Lines of the committed table as lists of columns split on two or more spaces
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(n|p) set} $line] || [regexp {^[0-9]+  } $line]} {
            lappend rows [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    return $rows
}

proc lef_size {cell} {
    global root
    set text [fileutil::cat [file join $root lef $cell.lef]]
    if {![regexp {SIZE (\S+) BY (\S+) ;} $text -> width height]} {
        error "$cell.lef holds no SIZE"
    }
    return [format "%.2f x %.2f" $width $height]
}

set fresh [file join $scratch forms.rst]
set run [forms $fresh]
set committed [fileutil::cat [file join $root doc forms.rst]]
set rows [table_rows $committed]

test run-passes {} -body {
    set run
} -result [list 0 "forms: 6 forms written to $fresh"]

test committed-equals-fresh-run {} -body {
    expr {[fileutil::cat $fresh] eq $committed}
} -result 1

# Six forms and three rows counts
test table-shape {} -body {
    list [llength $rows] [lsort -unique [lmap row [lrange $rows 0 5] {llength $row}]]
} -result {9 8}

# Every form holds the same gate: n, six units of W 40 L 5 and six cascodes of W 80
# L 5, and p, three of W 80 L 5 and three of W 160 L 5
test gate-by-hand {} -body {
    set hand [expr {6 * 40 * 5 + 6 * 80 * 5}]
    set hand_p [expr {3 * 80 * 5 + 3 * 160 * 5}]
    list $hand $hand_p [lsort -unique [lmap row [lrange $rows 0 5] {lindex $row 6}]]
} -result {3600 3600 3600}

# The fraction is the gate over the summed area
test fraction-by-hand {} -body {
    lmap row [lrange $rows 0 5] {
        expr {abs([lindex $row 6] / double([lindex $row 5]) - [lindex $row 7]) < 0.0006}
    }
} -result {1 1 1 1 1 1}

# The boxes of the grid cells, which Magic wrote into their LEF
test stacked-n-box-is-lef {} -body {
    list [lindex $rows 2 3] [lindex $rows 2 4]
} -result [list 6 [lef_size stacks_n_biasgen]]

test stacked-p-eight-rows-box-is-lef {} -body {
    lindex $rows 8 1
} -result [lef_size stacks_p_biasgen]

test n-mirror-devices-box-is-lef {} -body {
    lindex [split [lindex $rows 1 4] +] 0
} -result "[lef_size mirror_n_biasgen] "

# The stacked form is the least area in both sets
test stacked-least {} -body {
    foreach first {0 3} {
        set areas [lmap row [lrange $rows $first [expr {$first + 2}]] {lindex $row 5}]
        lappend least [lsearch $areas [tcl::mathfunc::min {*}$areas]]
    }
    set least
} -result {2 2}

test usage {} -body {
    forms
} -result {2 {usage: tclsh cells/forms.tcl OUT}}

test unwritable-output {} -body {
    lindex [forms [file join $scratch missing folder forms.rst]] 0
} -result 1

file delete -force $scratch
cleanupTests
