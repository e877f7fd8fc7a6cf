# Keep-outs between placed cells, placing by them, and reading cells through instances

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases keepout]
set scratch [fileutil::maketempdir -prefix swing_keepout]

# Cells of the Magic session, as rectangles x0 y0 x1 y1 in nm (their files hold 5 nm
# units under magscale 1 2)
#
#   cell     box             nwell              p-tap               metal1
#   kp_tap   0 0 3000 2000   200 200 1000 1800  2700 200 2875 1800  0 1000 400 1400
#   kp_well  0 0 2000 1000   0 0 1500 900                           1800 200 1900 800
#   kp_edge  0 0 1000 1000                      700 200 870 800
#   kp_row   0 0 2000 2720   0 500 2000 2200
#
# Depths in nm at the left, right, bottom and top edges, the p implant grown 125 nm
# around the p-tap:
#
#   cell     nwell             ptap               pimp            metal1
#   kp_tap   200 2000 200 200  2700 125 200 200   2575 0 75 75    0 2600 1000 600
#   kp_well  0 500 0 100                                          1800 100 200 200

# Plain Tcl
test read_layout-flipped-instance {} -body {
    # kp_child's metal1 x 100..300 y 200..400, moved by x + 1000 and 500 - y
    swing::read_layout [file join $cases kp_flip.mag]
} -result {rects {nwell {{0 0 100 100}} metal1 {{1100 100 1300 300}}} labels {} fixed {0 -500 1000 500}}

# The kit's own cells place their instances straight after the header, with no
# checkpaint section, as in sky130_fd_io
test read_layout-instance-after-header {} -body {
    swing::read_layout [file join $cases kp_flip_bare.mag]
} -result {rects {nwell {{0 0 100 100}} metal1 {{1100 100 1300 300}}} labels {} fixed {0 -500 1000 500}}

test read_layout-transform-flip {} -body {
    swing::transform_rect {1 0 1000 0 -1 500} {100 200 300 400}
} -result {1100 100 1300 300}

test read_layout-transform-rotate {} -body {
    swing::transform_rect {0 1 0 -1 0 0} {100 200 300 400}
} -result {200 -300 400 -100}

test read_layout-garbled-transform {} -body {
    swing::read_layout [file join $cases kp_garbled.mag]
} -returnCodes error -match glob -result {*kp_garbled.mag: line 8: "transform 1 0 1OO 0 -1 50" is no part of an instance of kp_child*}

test read_layout-missing-instance-cell {} -body {
    swing::read_layout [file join $cases kp_orphan.mag]
} -returnCodes error -match glob -result {no layout at */kp_absent.mag}

test keepout-implant-grown {} -body {
    dict get [swing::keepout_classes {rects {psubdiff {{0 0 200 100}}} labels {} fixed {0 0 200 100}}] pimp
} -result {{-125 -125 325 225}}

# Wide metal starts at 3.005 um across both ways
test keepout-wide-just-past {} -body {
    set classes [swing::keepout_classes {rects {metal4 {{0 0 3005 3005}}} labels {} fixed {0 0 3005 3005}}]
    dict exists $classes m4w
} -result 1

test keepout-narrow-just-under {} -body {
    set classes [swing::keepout_classes {rects {metal4 {{0 0 3000 5000}}} labels {} fixed {0 0 3000 5000}}]
    dict exists $classes m4w
} -result 0

# Two strips that make one solid plate are wide; an L of the same bounding box is not
test keepout-wide-from-strips {} -body {
    swing::is_wide {{0 0 4000 2000} {0 2000 4000 4000}}
} -result 1

test keepout-wide-not-solid {} -body {
    swing::is_wide {{0 0 4000 2000} {0 2000 1000 4000}}
} -result 0

# Metal 3 under a MiM is a plate, metal 3 beside it is not
test keepout-plate-under-mim {} -body {
    set classes [swing::keepout_classes {rects {
        metal3 {{0 0 4000 4000} {5000 0 5500 4000}} mimcap {{140 140 3860 3860}}
    } labels {} fixed {0 0 5500 4000}}]
    dict get $classes m3plate
} -result {{0 0 4000 4000}}

# The resistor implant grows by rpm.3, or to rpm.1a across on a narrow body
test keepout-rpm-wide-body {} -body {
    swing::rpm_grow {0 0 1410 3000}
} -result 200

test keepout-rpm-narrow-body {} -body {
    # (1270 - 350 + 1) / 2 = 460, on the 5 nm grid
    swing::rpm_grow {0 0 350 3000}
} -result 460

# Nitride poly cut around a poly contact
test keepout-npc-grown {} -body {
    dict get [swing::keepout_classes {rects {polycont {{0 0 170 170}}} labels {} fixed {0 0 170 170}}] npc
} -result {{-100 -100 270 270}}

# The larger of two rules wins, whichever cell carries which class
test keepout-greater-rule-either-order {} -body {
    # nwell.2a 1270 - 1000 - 0 = 270 against difftap.11 130 - 0 - 0 = 130
    list [swing::keepout_gap {nwell 1000 ptap 0} {nwell 0}] \
        [swing::keepout_gap {nwell 0} {nwell 1000 ptap 0}]
} -result {{270 nwell.2a} {270 nwell.2a}}

test keepout-depth-past-edge {} -body {
    swing::edge_depths {nwell {{-190 1305 650 2910}}} {0 0 460 2720} left
} -result {nwell -190}

test keepout-gap-rounds-up {} -body {
    # difftap.11 130 - 127 - 0 = 3 nm
    swing::keepout_gap {ptap 127} {nwell 0}
} -result {5 difftap.11}

test keepout-gap-never-below-zero {} -body {
    swing::keepout_gap {ptap 200} {nwell 0}
} -result {0 box}

test keepout-bad-side {} -body {
    swing::keepout kp_tap kp_well left
} -returnCodes error -match glob -result {swing: side "left" is not one of right, above}

test keepout-bad-orientation {} -body {
    swing::keepout_detail kp_tap kp_well right N R90
} -returnCodes error -match glob -result {swing: orientation "R90" is not one of N, FS, FN, S}

test keepout-outside-magic {} -body {
    swing::keepout kp_tap kp_well right
} -returnCodes error -match glob -result {swing: the keep-out of kp_tap reads cells loaded in Magic*}

# Magic session
#
# One session runs every probe and prints "name: ok result" or "name: error
# message" a line. Magic stops reading a script at its first error, so each probe
# runs under catch.
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set sc_hd [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

set session_script {package require swing
proc probe {name script} {
    if {[catch {uplevel #0 $script} result]} {
        puts "$name: error $result"
    } else {
        puts "$name: ok $result"
    }
}
addpath @CASES@
addpath @SC_HD@
swing::output @DIR@ [file join @DIR@ spice]
foreach cell {kp_tap kp_well kp_edge kp_nobox kp_row kp_mirror sky130_fd_sc_hd__tapvpwrvgnd_1} {
    probe load-$cell [list load $cell -silent]
}

probe tap-well {swing::keepout kp_tap kp_well right}
probe tap-well-detail {swing::keepout_detail kp_tap kp_well right}
probe well-tap {swing::keepout kp_well kp_tap right}
probe well-tap-detail {swing::keepout_detail kp_well kp_tap right}
probe edge-well {swing::keepout kp_edge kp_well right}
probe edge-well-detail {swing::keepout_detail kp_edge kp_well right}
probe tap-flipped {swing::keepout_detail kp_tap kp_well right FN N}
probe mirror-well {swing::keepout_detail kp_mirror kp_well right}
probe tap-under-well {swing::keepout_detail kp_tap kp_well above}
probe well-under-tap {swing::keepout_detail kp_well kp_tap above}
probe unknown {swing::keepout kp_nothing kp_tap right}
probe nobox {swing::keepout kp_tap kp_nobox right}
probe row {swing::keepout_row kp_row sky130_fd_sc_hd__tapvpwrvgnd_1}

probe fresh {
    load kp_fresh -silent
    units internal
    snap internal
    swing::box_nm 0 0 1000 1000
    paint metal1
    property FIXED_BBOX {0 0 200 200}
    save kp_fresh
    swing::keepout_detail kp_fresh kp_well right
}
probe fresh-changed {
    swing::box_nm 0 0 1000 1200
    paint metal1
    swing::keepout_detail kp_fresh kp_well right
}

probe top {load kp_top -silent}
probe place {set a [swing::place kp_tap 0 0 -name Xa]}
probe place-bad-orientation {swing::place kp_well 0 0 -orient E}
probe right {swing::place_beside $a kp_well right}
probe left {swing::place_beside $a kp_well left}
probe above {swing::place_beside $a kp_well above}
probe below {swing::place_beside $a kp_well below}
probe right-top {dict get [swing::place_beside $a kp_well right -align top] box}
probe above-center {dict get [swing::place_beside $a kp_well above -align center] box}
probe right-gap {dict get [swing::place_beside $a kp_well right -gap 0.5] box}
probe negative-gap {swing::place_beside $a kp_well right -gap -0.005}

probe orient {
    load kp_orient -silent
    swing::place kp_well 10.005 20.005 -orient FS -name Xfs
}
probe orient-saved {save kp_orient}

probe pair {swing::placed_pair kp_pair first kp_tap second kp_well side right}
probe pair-tap {swing::keepout_detail kp_pair kp_tap right}
exit 0
}

# Run the session once and keep what it printed
proc session {} {
    global root cases sc_hd magicrc scratch env session_script output
    if {[info exists output]} {
        return $output
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set dir [file join $scratch session]
    file mkdir [file join $dir spice]
    fileutil::writeFile [file join $dir spice kp_tap.spice] ".subckt kp_tap VSS\n.ends kp_tap\n"
    fileutil::writeFile [file join $dir spice kp_well.spice] ".subckt kp_well VDD\n.ends kp_well\n"
    fileutil::writeFile [file join $dir session.tcl] [string map [list @DIR@ [list $dir] \
        @CASES@ [list $cases] @SC_HD@ [list $sc_hd]] $session_script]

    set env(TCLLIBPATH) [list $root]
    set here [pwd]
    cd $dir
    catch {
        exec timeout 60 magic -dnull -noconsole -rcfile $magicrc session.tcl << {} 2>@1
    } output
    cd $here
    return $output
}

proc probe {name} {
    set line [lindex [regexp -inline -line "^$name: .*$" [session]] 0]
    string trimright [string range $line [string length "$name: "] end]
}

# Both orders
test keepout-pair-loaded {} -body {
    lmap cell {kp_tap kp_well kp_edge kp_nobox kp_row kp_mirror sky130_fd_sc_hd__tapvpwrvgnd_1} {
        probe load-$cell
    }
} -result {ok ok ok ok ok ok ok}

test keepout-tap-then-well {} -body {
    # difftap.11 130 - 125 (ptap) - 0 (nwell) = 5 nm, the only rule above 0
    list [probe tap-well] [probe tap-well-detail]
} -result {{ok 0.005} {ok 5 difftap.11}}

test keepout-well-then-tap {} -body {
    # nwell.2a 1270 - 500 - 200 = 570 nm over m1.2 140 - 100 - 0 = 40 nm
    list [probe well-tap] [probe well-tap-detail]
} -result {{ok 0.57} {ok 570 nwell.2a}}

test keepout-rule-asks-zero {} -body {
    # difftap.11 130 - 130 - 0 = 0, so the boxes abut
    list [probe edge-well] [probe edge-well-detail]
} -result {{ok 0.0} {ok 0 box}}

test keepout-flipped-first {} -body {
    # kp_tap turned FN faces its left edge: nwell.2a 1270 - 200 - 0 = 1070 nm
    probe tap-flipped
} -result {ok 1070 nwell.2a}

test keepout-through-instance {} -body {
    # kp_mirror holds kp_tap mirrored, so the figure is the FN one
    probe mirror-well
} -result {ok 1070 nwell.2a}

test keepout-above-both-orders {} -body {
    # nwell.2a 1270 - 200 - 0 = 1070 nm, then 1270 - 100 - 200 = 970 nm
    list [probe tap-under-well] [probe well-under-tap]
} -result {{ok 1070 nwell.2a} {ok 970 nwell.2a}}

# Refusals and stale files
test keepout-unknown-cell {} -body {
    probe unknown
} -match glob -result {error swing: cell kp_nothing is not loaded in this Magic session}

test keepout-no-lef-box {} -body {
    probe nobox
} -match glob -result {error swing: cell kp_nobox has no LEF box: *FIXED_BBOX}

test keepout-saved-cell {} -body {
    # m1.2 140 - 0 - 1800 is below 0, and kp_fresh has nothing else
    probe fresh
} -result {ok 0 box}

test keepout-unsaved-changes {} -body {
    probe fresh-changed
} -match glob -result {error swing: cell kp_fresh has changes that are not saved*}

# Against the kit's tap cell
test keepout-row-tap-cell {} -body {
    # The tap cell's nwell reaches 190 nm past its left and right edges, and past
    # its top edge (or bottom, turned FS); kp_row's nwell lies at depth 0 left and
    # right, 500 nm at the bottom and 520 nm at the top.
    #   right, left  nwell.2a 1270 + 190 - 0 = 1460 nm
    #   above        1270 + 190 - 520 = 940 nm
    #   below        1270 + 190 - 500 = 960 nm
    probe row
} -result {ok right {1.46 nwell.2a sky130_fd_sc_hd__tapvpwrvgnd_1} left {1.46 nwell.2a sky130_fd_sc_hd__tapvpwrvgnd_1} above {0.94 nwell.2a sky130_fd_sc_hd__tapvpwrvgnd_1} below {0.96 nwell.2a sky130_fd_sc_hd__tapvpwrvgnd_1}}

# Placing
test place-at-origin {} -body {
    probe place
} -result {ok inst Xa cell kp_tap orient N box {0 0 3000 2000}}

test place-bad-orientation {} -body {
    probe place-bad-orientation
} -match glob -result {error swing: orientation "E" is not one of N, FS, FN, S}

test place-beside-right {} -body {
    probe right
} -match glob -result {ok inst * cell kp_well orient N box {3005 0 5005 1000} keepout {5 difftap.11}}

test place-beside-left {} -body {
    # x = 0 - 570 - 2000
    probe left
} -match glob -result {ok inst * cell kp_well orient N box {-2570 0 -570 1000} keepout {570 nwell.2a}}

test place-beside-above {} -body {
    probe above
} -match glob -result {ok inst * cell kp_well orient N box {0 3070 2000 4070} keepout {1070 nwell.2a}}

test place-beside-below {} -body {
    # y = 0 - 970 - 1000
    probe below
} -match glob -result {ok inst * cell kp_well orient N box {0 -1970 2000 -970} keepout {970 nwell.2a}}

test place-beside-align-top {} -body {
    probe right-top
} -result {ok 3005 1000 5005 2000}

test place-beside-align-center {} -body {
    # (3000 - 2000) / 2 in from the left
    probe above-center
} -result {ok 500 3070 2500 4070}

test place-beside-gap {} -body {
    probe right-gap
} -result {ok 3505 0 5505 1000}

test place-beside-negative-gap {} -body {
    probe negative-gap
} -match glob -result {error swing: -gap "-0.005" is not a distance of 0 um or more}

test place-flipped-south {} -body {
    probe orient
} -result {ok inst Xfs cell kp_well orient FS box {10005 20005 12005 21005}}

test place-flipped-south-saved {} -body {
    # Box top 1000 nm lands at 20005, so y' = 21005 - y; 5 nm units under magscale 1 2
    probe orient-saved
    set text [fileutil::cat [file join $scratch session kp_orient.mag]]
    list [regexp -inline -line {^magscale .*$} $text] \
        [regexp -inline -line {^use kp_well .*$} $text] [regexp -inline -line {^transform .*$} $text]
} -match glob -result {{{magscale 1 2}} {{use kp_well  Xfs*}} {{transform 1 0 2001 0 -1 4201}}}

# A pair cell
test place-pair-subcircuit {} -body {
    probe pair
    lrange [split [fileutil::cat [file join $scratch session spice kp_pair.spice]] \n] 0 2
} -result {{* kp_pair: kp_tap with kp_well to its right, 0.005 um apart at their keep-out (difftap.11)} {* generated by swing::placed_pair; edit the parameters, not this file} {.subckt kp_pair a_VSS b_VDD}}

test place-pair-keepout {} -body {
    # The right edge of the pair is kp_well's, so the figure is kp_well's against kp_tap
    probe pair-tap
} -result {ok 570 nwell.2a}

file delete -force $scratch
cleanupTests
