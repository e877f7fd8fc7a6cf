# The SPICE writer against netlists written by hand from the device rules

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [fileutil::maketempdir -prefix swing_spice]

proc lines_of {path} {
    set in [open $path]
    set text [read $in]
    close $in
    regsub {\n$} $text {} text
    split $text \n
}

# Lines where the written netlist and the expected one differ
proc compare_netlist {plan} {
    set cell [dict get $plan cell]
    set written [lines_of [swing::write_spice $plan [file join $::scratch $cell.spice]]]
    set expected [lines_of [file join $::cases $cell.spice]]
    set differences {}
    for {set i 0} {$i < max([llength $written], [llength $expected])} {incr i} {
        set got [lindex $written $i]
        set want [lindex $expected $i]
        if {$got ne $want} {
            lappend differences "line [expr {$i + 1}]: wrote {$got}, expected {$want}"
        }
    }
    return $differences
}

test spice-pair_n_f2_l4 {} -body {
    compare_netlist [swing::plan_pair pair_n_f2_l4 type n fingers 2 finger_w 4 l 4 pattern ABBA]
} -result {}

test spice-stack_p_quarter {} -body {
    compare_netlist [swing::plan_cascode_stack stack_p_quarter type p fingers 4 finger_w 4 l 4 multiple 2]
} -result {}

file delete -force $scratch
cleanupTests
