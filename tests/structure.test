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
puts "unit [swing::internal_nm]"
set findings [swing::check_structure @ENTRIES@ $dir @WORK@]
puts "unit [swing::internal_nm]"
foreach finding $findings {
    puts "finding $finding"
}
puts "findings [llength $findings]"
exit 0
}

# A session that loads only the kit's technology, without the scalegrid of its
# magicrc: the internal unit starts at lambda (10 nm) and halves when a cell saved
# in 5 nm is loaded
set plain_rc [file join $scratch plain.magicrc]
fileutil::writeFile $plain_rc "tech load [list [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]\n"

proc entry {cell} {
    global grid
    foreach line $grid {
        if {[lindex $line 0] eq $cell} {
            return $line
        }
    }
    error "no cell $cell in the grid"
}

# Run a session on the cells in DIR; a session that prints no count is a failure.
# The internal units in nm at its start and end are kept in units(CASE).
proc session {case dir entries edit {rc ""}} {
    global root magicrc scratch session_script units
    if {$rc eq ""} {
        set rc $magicrc
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set work [file join $scratch $case work]
    file mkdir $work
    set script [string map [list @DIR@ [list $dir] @ENTRIES@ [list $entries] @EDIT@ $edit \
        @WORK@ [list $work]] $session_script]
    set path [file join $scratch $case session.tcl]
    fileutil::writeFile $path $script
    set output [exec env TCLLIBPATH=$root timeout 600 magic -dnull -noconsole -rcfile $rc $path << {} 2>@1]
    if {![regexp -line {^findings (\d+)$} $output -> count]} {
        error "the session of $case printed no count of findings:\n$output"
    }
    set found {}
    set units($case) {}
    foreach line [split $output \n] {
        if {[regexp {^finding (.*)$} $line -> finding]} {
            lappend found $finding
        } elseif {[regexp {^unit (\d+)$} $line -> unit]} {
            lappend units($case) $unit
        }
    }
    if {[llength $found] != $count} {
        error "the session of $case counted $count findings and printed [llength $found]"
    }
    return $found
}

# A folder of the case holding copies of those CELLS that lie in FROM (the build by
# default); a cell that is not there is left out, for the check to find missing
proc copies {case cells {from ""}} {
    global scratch built
    if {$from eq ""} {
        set from $built
    }
    set dir [file join $scratch $case cells]
    file mkdir $dir
    foreach cell $cells {
        if {[file exists [file join $from $cell.mag]]} {
            file copy -force [file join $from $cell.mag] $dir
        }
    }
    return $dir
}

# Findings of a copy of one built cell, damaged by EDIT
proc findings {case cell edit {entry ""}} {
    if {$entry eq ""} {
        set entry [entry $cell]
    }
    return [session $case [copies $case [list $cell]] [list $entry] $edit]
}

# Magic edits, run in the session on the loaded copy. read_mag gives nm, and box_nm
# sets the box in nm whatever the session's internal unit. The edits of rings and end
# dummies are written once and given the layers of an n or a p device.
set device_layers {
    n {@GATE@ nmos @DIFFUSION@ ndiff @TAP@ psubdiff @TAPCONTACT@ psubdiffcont @WELL@ {}}
    p {@GATE@ pmos @DIFFUSION@ pdiff @TAP@ nsubdiff @TAPCONTACT@ nsubdiffcont @WELL@ {paint nwell}}
}

proc edit {type template {more {}}} {
    global device_layers
    return [string map [concat [dict get $device_layers $type] $more] $template]
}

set ring_erase {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    set channel [lindex [dict get $rects @GATE@] 0]
    set point [list [expr {([lindex $channel 0] + [lindex $channel 2]) / 2}] [expr {([lindex $channel 1] + [lindex $channel 3]) / 2}]]
    set taps [concat [dict get $rects @TAP@] [dict get $rects @TAPCONTACT@]]
    foreach rect [lindex [swing::find_ring $taps $point] 1] {
        swing::box_nm {*}$rect
        erase
    }
}

# A cut 0.2 um tall through every layer of the ring's left side, at half its height
set ring_cut {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    set channel [lindex [dict get $rects @GATE@] 0]
    set point [list [expr {([lindex $channel 0] + [lindex $channel 2]) / 2}] [expr {([lindex $channel 1] + [lindex $channel 3]) / 2}]]
    set taps [concat [dict get $rects @TAP@] [dict get $rects @TAPCONTACT@]]
    lassign [swing::rects_bbox [lindex [swing::find_ring $taps $point] 1]] x0 y0 x1 y1
    set unit [swing::internal_nm]
    set y [expr {($y0 + $y1) / 2 / $unit * $unit}]
    swing::box_nm [expr {$x0 - 1000}] $y [expr {$x0 + 1000}] [expr {$y + 200}]
    erase
}

# The end dummy at @SIDE@ of finger row @ROW@ (0 at the bottom), from the outer edge
# of the diffusion to the far edge of its gate. A p row gets back the n-well that
# the erase takes, so that only the dummy is gone.
set end_dummy_erase {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    set rows [lsort -integer -unique [lmap rect [dict get $rects @GATE@] {lindex $rect 1}]]
    set y [lindex $rows @ROW@]
    set gates [lsort -integer -index 0 [lsearch -all -inline -index 1 [dict get $rects @GATE@] $y]]
    if {"@SIDE@" eq "left"} {
        lassign [lindex $gates 0] x0 y0 x1 y1
        set left [tcl::mathfunc::min {*}[lmap rect [dict get $rects @DIFFUSION@] {lindex $rect 0}]]
        swing::box_nm [expr {$left - 50}] $y0 $x1 $y1
    } else {
        lassign [lindex $gates end] x0 y0 x1 y1
        set right [tcl::mathfunc::max {*}[lmap rect [dict get $rects @DIFFUSION@] {lindex $rect 2}]]
        swing::box_nm $x0 $y0 [expr {$right + 50}] $y1
    }
    erase
    @WELL@
}

set erase_ring [edit n $ring_erase]
set open_ring [edit n $ring_cut]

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
    swing::box_nm {*}[swing::rects_bbox $row]
    erase nmos,ndiff,ndiffc
}

# The left end dummy of the first device row, above the dummy row
set erase_end_dummy [edit n $end_dummy_erase {@ROW@ 1 @SIDE@ left}]

set erase_deep_well {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    swing::box_nm {*}[lindex [dict get $rects dnwell] 0]
    erase dnwell
}

# Every tap of a cell, and local interconnect under a corner of a decap
set erase_taps {
    set rects [swing::read_mag [file join $dir $cell.mag]]
    swing::box_nm {*}[swing::rects_bbox [concat {*}[dict values $rects]]]
    erase psc
    erase psd
}

set paint_li {
    swing::box_nm 0 0 500 500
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

# Arrays of cascode stacks and arrays of two source nets, whose rows break their
# diffusion and whose dummies sit on the first source net the grid names
test stacks-clean-copy {} -body {
    findings stacks_clean stacks_n_1_1 {}
} -result {}

test stacks-ring-removed {} -body {
    findings stacks_ring_removed stacks_n_1_1 $erase_ring
} -result {{stacks_n_1_1: no p-tap ring around the devices}}

test stacks-dummy-row-removed {} -body {
    findings stacks_dummy_row_removed stacks_n_1_1 $erase_bottom_row
} -result {{stacks_n_1_1: no dummy row at the bottom: the bottom finger row holds devices}}

test stacks-end-dummy-removed {} -body {
    findings stacks_end_dummy_removed stacks_n_1_1 $erase_end_dummy
} -result {{stacks_n_1_1: finger row 2 has no end dummy on the left}}

test split-p-end-dummy-removed {} -body {
    findings split_end_dummy_removed mirror_p_1_1_split [edit p $end_dummy_erase {@ROW@ 2 @SIDE@ right}]
} -result {{mirror_p_1_1_split: finger row 3 has no end dummy on the right}}

# A grid line that names R first puts the dummies on R, where none of them is
test stacks-rail-from-grid {} -body {
    set entry [entry stacks_n_1_1]
    set parameters [lindex $entry 2]
    dict set parameters sources {R S}
    set found [findings stacks_rail stacks_n_1_1 {} [list stacks_n_1_1 cascode_array $parameters]]
    list [expr {"stacks_n_1_1: no dummy row at the bottom: the bottom finger row holds devices" in $found}] \
        [expr {"stacks_n_1_1: finger row 2 has no end dummy on the left" in $found}]
} -result {1 1}

# Device rows and MOS decaps. A one-finger row ends on its drain at the left, so its
# left end dummy sits between the drain and the rail.
test row-clean-copy {} -body {
    findings row_clean row_p_f1_l20_w0p5 {}
} -result {}

test mos-decap-clean-copy {} -body {
    findings decap_clean mosdecap_p_w500_l10 {}
} -result {}

test row-left-end-dummy-removed {} -body {
    findings row_left_dummy row_n_f1_l4_w2 [edit n $end_dummy_erase {@ROW@ 0 @SIDE@ left}]
} -result {{row_n_f1_l4_w2: finger row 1 has no end dummy on the left}}

test row-right-end-dummy-removed {} -body {
    findings row_right_dummy row_n_f1_l4_w2 [edit n $end_dummy_erase {@ROW@ 0 @SIDE@ right}]
} -result {{row_n_f1_l4_w2: finger row 1 has no end dummy on the right}}

test p-row-left-end-dummy-removed {} -body {
    findings p_row_left_dummy row_p_f1_l20_w0p5 [edit p $end_dummy_erase {@ROW@ 0 @SIDE@ left}]
} -result {{row_p_f1_l20_w0p5: finger row 1 has no end dummy on the left}}

test p-row-right-end-dummy-removed {} -body {
    findings p_row_right_dummy row_p_f1_l20_w0p5 [edit p $end_dummy_erase {@ROW@ 0 @SIDE@ right}]
} -result {{row_p_f1_l20_w0p5: finger row 1 has no end dummy on the right}}

test row-ring-removed {} -body {
    findings row_ring_removed row_n_f1_l0p5_w4 $erase_ring
} -result {{row_n_f1_l0p5_w4: no p-tap ring around the devices}}

# The grid gives this row no ring, so even without its taps it has no finding. The
# structure check needs no tap rule of its own, because signoff sees the loss. A copy
# of row_n_f2_l0p5 with every psubdiff and psubdiffcont rectangle erased, run once
# through `signoff run --only drc,lvs`, failed LU.2 (Magic, 5 markers) and LVS (port
# B lacks the nfet body, whose net is untied_substrate).
test row-without-ring {} -body {
    findings row_without_ring row_n_f2_l0p5 $erase_taps
} -result {}

test mos-decap-n-ring-opened {} -body {
    findings decap_n_opened mosdecap_n_w500_l10 $open_ring
} -result {{mosdecap_n_w500_l10: the p-tap ring is open: it does not close around the devices}}

test mos-decap-p-ring-opened {} -body {
    findings decap_p_opened mosdecap_p_w500_l10 [edit p $ring_cut]
} -result {{mosdecap_p_w500_l10: the n-well ring is open: it does not close around the devices}}

test mos-decap-ring-removed {} -body {
    findings decap_ring_removed mosdecap_n_w20_l2 $erase_ring
} -result {{mosdecap_n_w20_l2: no p-tap ring around the devices}}

test mos-decap-n-as-p {} -body {
    findings decap_n_as_p mosdecap_n_w500_l10 {} {mosdecap_n_w500_l10 mos_decap {type p fingers 10 finger_w 25 l 10 rows 2}}
} -result {{mosdecap_n_w500_l10: no n-well ring around the devices}}

test mos-decap-p-as-n {} -body {
    findings decap_p_as_n mosdecap_p_w20_l2 {} {mosdecap_p_w20_l2 mos_decap {type n fingers 2 finger_w 5 l 2 rows 2}}
} -result {{mosdecap_p_w20_l2: no p-tap ring around the devices}}

test mos-decap-of-no-type {} -body {
    findings decap_no_type mosdecap_n_w20_l2 {} {mosdecap_n_w20_l2 mos_decap {type x fingers 2 finger_w 5 l 2 rows 2}}
} -result {{mosdecap_n_w20_l2: cannot be checked: the grid gives the MOS decap type x, not n or p}}

# Cells saved in 10 nm (no magscale line) and in 5 nm (magscale 1 2), checked in both
# orders, under the kit's magicrc and in a session whose unit starts at 10 nm. The big
# rings are asked for the other rail, so that only a query landing on the ring itself
# gives the finding.
#
# Every built cell is saved in 5 nm, since its fixed box reaches the implants 125 nm
# past the drawn shapes. The copies of these cases are saved again by Magic with the
# fixed box taken off, so that a cell drawn wholly on 10 nm, as the big rings are, is
# saved in 10 nm.

set small_ring [entry ring_p]
set big_ring_wrong {ring_p_big guard_ring {kind ptap net VDD width 58.405 height 25.570}}
set big_ring_n_wrong {ring_n_big guard_ring {kind ntap net VSS width 58.405 height 25.570}}
set wrong_rails {{ring_p_big: the p-tap ring is on VSS, not on VDD} {ring_n_big: the n-well ring is on VDD, not on VSS}}

# Copies of CELLS as copies gives them, each loaded and saved again by Magic without
# its FIXED_BBOX property
proc unboxed {case cells} {
    global magicrc scratch
    set dir [copies $case $cells]
    set script [string map [list @DIR@ [list $dir] @CELLS@ [list $cells]] {
foreach cell @CELLS@ {
    load [file join @DIR@ $cell] -silent
    property FIXED_BBOX {}
    save [file join @DIR@ $cell]
}
puts unboxed
exit 0
}]
    set path [file join $scratch $case unbox.tcl]
    fileutil::writeFile $path $script
    set output [exec timeout 600 magic -dnull -noconsole -rcfile $magicrc $path << {} 2>@1]
    if {![regexp -line {^unboxed$} $output]} {
        error "the copies of $case were not saved again:\n$output"
    }
    return $dir
}

test built-scales {} -body {
    lmap cell {ring_p ring_p_big} {
        regexp -line {^magscale 1 2$} [fileutil::cat [file join $built $cell.mag]]
    }
} -result {1 1}

test saved-scales {} -body {
    set dir [unboxed scales {ring_p ring_p_big}]
    list [regexp -line {^magscale 1 2$} [fileutil::cat [file join $dir ring_p.mag]]] \
        [regexp -line {^magscale} [fileutil::cat [file join $dir ring_p_big.mag]]] \
        [regexp {FIXED_BBOX} [fileutil::cat [file join $dir ring_p_big.mag]]]
} -result {1 0 0}

foreach {rc name} [list $magicrc kit_rc $plain_rc plain] {
    test big-ring-after-small-$name {} -body {
        set dir [unboxed small_first_$name {ring_p ring_p_big ring_n_big}]
        session small_first_$name $dir [list $small_ring $big_ring_wrong $big_ring_n_wrong] {} $rc
    } -result $wrong_rails

    test big-ring-before-small-$name {} -body {
        set dir [unboxed big_first_$name {ring_p ring_p_big ring_n_big}]
        session big_first_$name $dir [list $big_ring_wrong $big_ring_n_wrong $small_ring] {} $rc
    } -result $wrong_rails

    test big-rings-on-their-rails-$name {} -body {
        set dir [unboxed right_rails_$name {ring_p ring_p_big ring_n_big}]
        session right_rails_$name $dir [list [entry ring_p_big] [entry ring_n_big] $small_ring] {} $rc
    } -result {}
}

# The plain session's unit does change during the check, so the cases above are
# checked in both units
test plain-session-unit-changes {} -body {
    list $units(big_first_plain) $units(small_first_plain)
} -result {{10 5} {10 5}}

# A hand-written cell without magscale: a p-tap ring labelled VDD, and a decoy metal 1
# square labelled VSS where the ring's corner would lie if its numbers were read as
# 5 nm. Only a query on the ring itself finds VDD.
foreach {rc name} [list $magicrc kit_rc $plain_rc plain] {
    test hand-written-10nm-ring-$name {} -body {
        set dir [copies hand_$name ring_10nm [file join $root tests cases structure]]
        session hand_$name $dir {{ring_10nm guard_ring {kind ptap net VSS width 40 height 19}}} {} $rc
    } -result {{ring_10nm: the p-tap ring is on VDD, not on VSS}}
}

test garbled-magscale {} -body {
    set dir [file join $scratch magscale cells]
    file mkdir $dir
    set text [string map {"magscale 1 2" "magscale 1 x"} [fileutil::cat [file join $built ring_p.mag]]]
    fileutil::writeFile [file join $dir ring_p.mag] $text
    session magscale $dir [list $small_ring] {}
} -match glob -result {{ring_p: cannot be checked: *ring_p.mag: line 3: "magscale 1 x" is not magscale and two whole numbers above 0}}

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
