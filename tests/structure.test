# The structure check in Magic, on the built grid and on damaged copies of its cells

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT must point at the folder that holds sky130A"
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set built [file join $root build mag]
set grid [swing::read_grid [file join $root cells primitives.txt]]
set scratch [fileutil::maketempdir -prefix swing_structure]

# A Magic session runs EDIT, when there is one, on each cell already in DIR, saves
# it, and checks the cells of ENTRIES in DIR. Magic stops reading a script at its first error and ends
# at the empty input, so the session prints its count of findings last.
set session_script {package require swing
units internal
snap internal
set dir @DIR@
foreach entry @ENTRIES@ {
    set cell [lindex $entry 0]
    if {{@EDIT@} ne "" && [file exists [file join $dir $cell.mag]]} {
        load [file join $dir $cell] -silent
        select top cell
        @EDIT@
        save [file join $dir $cell]
    }
}
set findings [swing::check_structure @ENTRIES@ $dir @WORK@]
foreach finding $findings {
    puts "finding $finding"
}
puts "findings [llength $findings]"
exit 0
}

proc entry {cell} {
    global grid
    foreach line $grid {
        if {[lindex $line 0] eq $cell} {
            return $line
        }
    }
    error "no cell $cell in the grid"
}

# Run a session on the cells in DIR; a session that prints no count is a failure
proc session {case dir entries edit} {
    global root magicrc scratch session_script
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set work [file join $scratch $case work]
    file mkdir $work
    set script [string map [list @DIR@ [list $dir] @ENTRIES@ [list $entries] @EDIT@ $edit \
        @WORK@ [list $work]] $session_script]
    set path [file join $scratch $case session.tcl]
    fileutil::writeFile $path $script
    set output [exec env TCLLIBPATH=$root timeout 600 magic -dnull -noconsole -rcfile $magicrc $path << {} 2>@1]
    if {![regexp -line {^findings (\d+)$} $output -> count]} {
        error "the session of $case printed no count of findings:\n$output"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^finding (.*)$} $line -> finding]} {
            lappend found $finding
        }
    }
    if {[llength $found] != $count} {
        error "the session of $case counted $count findings and printed [llength $found]"
    }
    return $found
}

# Findings of a copy of one built cell, damaged by EDIT
proc findings {case cell edit {entry ""}} {
    global scratch built
    if {$entry eq ""} {
        set entry [entry $cell]
    }
    set dir [file join $scratch $case cells]
    file mkdir $dir
    if {[file exists [file join $built $cell.mag]]} {
        file copy [file join $built $cell.mag] $dir
    }
    return [session $case $dir [list $entry] $edit]
}

# Magic edits, run in the session on the loaded copy
set erase_ring {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    set channel [lindex [dict get $rects nmos] 0]
    set point [list [expr {([lindex $channel 0] + [lindex $channel 2]) / 2}] [expr {([lindex $channel 1] + [lindex $channel 3]) / 2}]]
    set taps [concat [dict get $rects psubdiff] [dict get $rects psubdiffcont]]
    foreach rect [lindex [swing::find_ring $taps $point] 1] {
        box values {*}$rect
        erase
    }
}

# A cut 0.2 um tall through every layer of the ring's left side, at half its height
set open_ring {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    set channel [lindex [dict get $rects nmos] 0]
    set point [list [expr {([lindex $channel 0] + [lindex $channel 2]) / 2}] [expr {([lindex $channel 1] + [lindex $channel 3]) / 2}]]
    set taps [concat [dict get $rects psubdiff] [dict get $rects psubdiffcont]]
    lassign [swing::rects_bbox [lindex [swing::find_ring $taps $point] 1]] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    box values [expr {$x0 - 200}] $y [expr {$x0 + 200}] [expr {$y + 40}]
    erase
}

# The transistors of the lowest row, which leaves the trunks above them whole
set erase_bottom_row {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    set low [lindex [lsort -integer -index 1 [dict get $rects ndiff]] 0 1]
    set row {}
    foreach layer {nmos ndiff ndiffc} {
        foreach rect [dict get $rects $layer] {
            if {[lindex $rect 1] == $low} {
                lappend row $rect
            }
        }
    }
    box values {*}[swing::rects_bbox $row]
    erase nmos,ndiff,ndiffc
}

# The left end dummy of the first device row, up to the far edge of its gate
set erase_end_dummy {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    set rows [lsort -integer -unique [lmap rect [dict get $rects nmos] {lindex $rect 1}]]
    set y [lindex $rows 1]
    set gates [lsort -integer -index 0 [lsearch -all -inline -index 1 [dict get $rects nmos] $y]]
    lassign [lindex $gates 0] x0 y0 x1 y1
    set left [tcl::mathfunc::min {*}[lmap rect [dict get $rects ndiff] {lindex $rect 0}]]
    box values [expr {$left - 10}] $y0 $x1 $y1
    erase
}

set erase_deep_well {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    box values {*}[lindex [dict get $rects dnwell] 0]
    erase dnwell
}

# Every tap of a cell, and local interconnect under a corner of a decap
set erase_taps {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    box values {*}[swing::rects_bbox [concat {*}[dict values $rects]]]
    erase psc
    erase psd
}

set paint_li {
    box values 0 0 100 100
    paint li
}

# The clean grid
test clean-grid {} -body {
    session clean_grid $built $grid {}
} -result {}

test clean-copy {} -body {
    findings clean mirror_n_1_4 {}
} -result {}

# Damaged cells
test ring-removed {} -body {
    findings ring_removed mirror_n_1_4 $erase_ring
} -result {{mirror_n_1_4: no p-tap ring around the devices}}

test ring-opened {} -body {
    findings ring_opened mirror_n_1_4 $open_ring
} -result {{mirror_n_1_4: the p-tap ring is open: it does not close around the devices}}

test dummy-row-removed {} -body {
    findings dummy_row_removed mirror_n_1_4 $erase_bottom_row
} -result {{mirror_n_1_4: no dummy row at the bottom: the bottom finger row holds devices}}

test end-dummy-removed {} -body {
    findings end_dummy_removed mirror_n_1_4 $erase_end_dummy
} -result {{mirror_n_1_4: finger row 2 has no end dummy on the left}}

test deep-well-removed {} -body {
    findings deep_well_removed mirror_n_1_1_dnw $erase_deep_well
} -result {{mirror_n_1_1_dnw: no deep n-well under the inside of the ring}}

test resistor-ring-removed {} -body {
    findings resistor_ring_removed res_xp_2s $erase_taps
} -result {{res_xp_2s: no p-tap ring around the middle of the cell}}

test decap-paint-below-metal3 {} -body {
    findings decap_li decap_1u $paint_li
} -result {{decap_1u: paint below metal 3 (locali), so it cannot sit over device arrays}}

test ring-on-other-net {} -body {
    findings other_net ring_p {} {ring_p guard_ring {kind ptap net VDD width 10 height 6}}
} -result {{ring_p: the p-tap ring is on VSS, not on VDD}}

test ring-of-other-kind {} -body {
    findings other_kind ring_p {} {ring_p guard_ring {kind ntap net VSS width 10 height 6}}
} -result {{ring_p: no n-well ring around the middle of the cell}}

# Cells that cannot be read
test garbled-cell {} -body {
    set text [fileutil::cat [file join $built mirror_n_1_4.mag]]
    set dir [file join $scratch garbled cells]
    file mkdir $dir
    fileutil::writeFile [file join $dir mirror_n_1_4.mag] [string range $text 0 [expr {[string length $text] / 2}]]
    session garbled $dir [list [entry mirror_n_1_4]] {}
} -match glob -result {{mirror_n_1_4: cannot be checked: *mirror_n_1_4.mag is cut short: it does not end with << end >>}}

test missing-cell {} -body {
    findings missing mirror_n_9_9 {} {mirror_n_9_9 mirror_array {type n ratio 9:9 fingers 2 finger_w 4 l 4 rows 2 ring ptap}}
} -match glob -result {{mirror_n_9_9: cannot be checked: no layout at *mirror_n_9_9.mag}}

test unknown-primitive {} -body {
    findings unknown mirror_n_1_4 {} {mirror_n_1_4 inductor {}}
} -result {{mirror_n_1_4: cannot be checked: the structure check has no rules for the primitive inductor}}

file delete -force $scratch
cleanupTests
