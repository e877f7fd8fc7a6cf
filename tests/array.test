# Common-centroid placement and the plan of the mirror array

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing

# Point symmetry: every unit has a twin of its device through the centre
proc symmetric {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set twin [lindex $grid [expr {$rows - 1 - $i}] [expr {$columns - 1 - $j}]]
            if {[lindex $grid $i $j] != $twin} {
                return 0
            }
        }
    }
    return 1
}

proc units_of {grid device} {
    llength [lsearch -all -exact [concat {*}$grid] $device]
}

# Rows that hold at least one unit of a device
proc rows_of {grid device} {
    set count 0
    foreach row $grid {
        if {$device in $row} {
            incr count
        }
    }
    return $count
}

# Units
test array_units-1-4 {} -body {
    swing::array_units c {1 4} 4
} -result {2 8}

test array_units-odd-fingers {} -body {
    swing::array_units c {1 4} 3
} -returnCodes error -result {c: parameter fingers: 3 is odd, and a unit is two fingers around a shared drain}

# Placement
test array_pattern-1-1 {} -body {
    swing::array_pattern c {4 4} 2
} -result {{1 2 1 2} {2 1 2 1}}

test array_pattern-1-4 {} -body {
    set grid [swing::array_pattern c {2 8} 2]
    list $grid [symmetric $grid] [units_of $grid 1] [units_of $grid 2] [rows_of $grid 1]
} -result {{{2 2 1 2 2} {2 2 1 2 2}} 1 2 8 2}

test array_pattern-4-1 {} -body {
    set grid [swing::array_pattern c {8 2} 2]
    list $grid [symmetric $grid] [units_of $grid 1] [units_of $grid 2]
} -result {{{1 1 2 1 1} {1 1 2 1 1}} 1 8 2}

test array_pattern-1-1-4-1 {} -body {
    set grid [swing::array_pattern c {2 2 8 2} 2]
    list [symmetric $grid] [lmap device {1 2 3 4} {units_of $grid $device}] [lmap device {1 2 3 4} {rows_of $grid $device}]
} -result {1 {2 2 8 2} {2 2 2 2}}

test array_pattern-1-4-four-rows {} -body {
    set grid [swing::array_pattern c {4 16} 4]
    list [symmetric $grid] [units_of $grid 1] [units_of $grid 2] [rows_of $grid 2]
} -result {1 4 16 4}

test array_pattern-centre-place {} -body {
    set grid [swing::array_pattern c {1 2} 1]
    list $grid [symmetric $grid]
} -result {{{2 1 2}} 1}

test array_pattern-rows-uneven {} -body {
    swing::array_pattern c {2 8} 4
} -returnCodes error -result {c: parameter rows: 10 units do not fill 4 rows evenly}

test array_pattern-two-odd {} -body {
    swing::array_pattern c {1 1 1} 1
} -returnCodes error -result {c: parameter ratio: devices 1, 2, 3 have an odd number of units, and a grid of 1 by 3 units has one centre place, so they cannot be placed common-centroid}

test array_pattern-odd-without-centre {} -body {
    swing::array_pattern c {1 3} 2
} -returnCodes error -result {c: parameter ratio: devices 1, 2 have an odd number of units, and a grid of 2 by 2 units has no centre place, so they cannot be placed common-centroid}

# Centroid limit, in nm
test check_centroids-exact {} -body {
    swing::check_centroids c {A {{0 0} {2000 0}} B {{1000 0} {1000 0}}} 200
} -result {A {0.0 0.0} B {0.0 0.0}}

test check_centroids-at-limit {} -body {
    swing::check_centroids c {A {{0 0} {2000 0}} B {{1200 0} {1200 0}}} 200
} -result {A {0.0 0.0} B {200.0 0.0}}

test check_centroids-just-past {} -body {
    swing::check_centroids c {A {{0 0} {2000 0}} B {{1200 0} {1201 0}}} 200
} -returnCodes error -result {c: the centroid of B lies 200 nm, 0 nm from the array's centre, over the half finger pitch of 200 nm}

test check_centroids-just-past-in-y {} -body {
    swing::check_centroids c {A {{0 0} {0 2000}} B {{0 1200} {0 1201}}} 200
} -returnCodes error -result {c: the centroid of B lies 0 nm, 200 nm from the array's centre, over the half finger pitch of 200 nm}

test check_centroids-worst-last {} -body {
    swing::check_centroids c {A {{0 0} {2000 0}} B {{1300 0} {1300 0}} C {{1600 0} {1600 0}}} 200
} -returnCodes error -result {c: the centroid of C lies 600 nm, 0 nm from the array's centre, over the half finger pitch of 200 nm}

test check_centroids-worst-first {} -body {
    swing::check_centroids c {C {{1600 0} {1600 0}} B {{1300 0} {1300 0}} A {{0 0} {2000 0}}} 200
} -returnCodes error -result {c: the centroid of C lies 600 nm, 0 nm from the array's centre, over the half finger pitch of 200 nm}

test check_centroids-none {} -body {
    swing::check_centroids c {} 200
} -returnCodes error -result {c: no fingers to take centroids of}

# Parameters
set good {type n ratio 1:4 fingers 4 finger_w 4 l 4 rows 2 ring ptap}

proc plan {args} {
    global good
    swing::plan_mirror_array cell {*}[dict merge $good $args]
}

test parameters-garbled-ratio {} -body {
    plan ratio 1:x
} -returnCodes error -result {cell: parameter ratio: "1:x" is not a ratio of whole numbers such as 1:4}

test parameters-one-part {} -body {
    plan ratio 4
} -returnCodes error -result {cell: parameter ratio: "4" is not a ratio of whole numbers such as 1:4}

test parameters-zero-part {} -body {
    plan ratio 0:4
} -returnCodes error -result {cell: parameter ratio: every part of 0:4 must be at least 1}

test parameters-nine-parts {} -body {
    plan ratio 1:1:1:1:1:1:1:1:1
} -returnCodes error -result {cell: parameter ratio: 1:1:1:1:1:1:1:1:1 has 9 parts, over the greatest allowed, 8}

test parameters-eight-parts {} -body {
    llength [dict get [plan ratio 1:1:1:1:1:1:1:1 fingers 4 rows 1 l 0.5] devices]
} -result 9

test parameters-too-many-fingers {} -body {
    plan ratio 64:1 fingers 8
} -returnCodes error -result {cell: parameter ratio: 64:1 at 8 fingers makes 520 fingers, over the greatest allowed, 512}

test parameters-fingers-just-past {} -body {
    plan ratio 256:1 fingers 2
} -returnCodes error -result {cell: parameter ratio: 256:1 at 2 fingers makes 514 fingers, over the greatest allowed, 512}

# At 512 fingers the count passes, and the odd units stop the placement instead
test parameters-fingers-at-limit {} -body {
    plan ratio 255:1 fingers 2
} -returnCodes error -result {cell: parameter ratio: devices 1, 2 have an odd number of units, and a grid of 2 by 128 units has no centre place, so they cannot be placed common-centroid}

test parameters-ring-of-other-type {} -body {
    plan ring ntap
} -returnCodes error -result {cell: parameter ring: a n array takes none, ptap, dnw, not ntap}

test parameters-p-ring {} -body {
    plan type p ring ptap
} -returnCodes error -result {cell: parameter ring: a p array takes none, ntap, not ptap}

test parameters-missing-rows {} -body {
    swing::plan_mirror_array cell type n ratio 1:4 fingers 4 finger_w 4 l 4 ring ptap
} -returnCodes error -result {cell: parameter rows is missing}

test parameters-short-rows {} -body {
    plan ratio 1:1 fingers 2 rows 1 l 0.5
} -returnCodes error -result {cell: parameter ratio: devices 1, 2 have an odd number of units, and a grid of 1 by 2 units has no centre place, so they cannot be placed common-centroid}

# Plans
test plan-ports {} -body {
    list [dict get [plan] ports] [dict get [plan ring dnw] ports] [dict get [plan ratio 1:1:4:1] ports]
} -result {{D1 D2 G1 G2 S B} {D1 D2 G1 G2 S B NW} {D1 D2 D3 D4 G1 G2 G3 G4 S B}}

# One instance a device with its fingers in nf, never a multiplier
test plan-devices {} -body {
    dict get [plan ratio 1:1 fingers 8] devices
} -result {{XM1 D1 G1 S B n 32000 4000 8} {XM2 D2 G2 S B n 32000 4000 8} {XDUM S S S B n 96000 4000 24}}

test plan-spice {} -body {
    set path [file join [tcltest::temporaryDirectory] array_spice.spice]
    swing::write_spice [plan ratio 1:1 fingers 8] $path
    set in [open $path]
    set text [read $in]
    close $in
    file delete $path
    list [regexp {m=} $text] [lrange [split $text \n] 2 3]
} -result {0 {{.subckt cell D1 D2 G1 G2 S B} {XM1 D1 G1 S B sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8}}}

test plan-centroids {} -body {
    set offsets {}
    foreach ratio {1:1 1:4 4:1 1:1:4:1} {
        dict for {device offset} [swing::check_centroids cell [dict get [plan ratio $ratio] centres] 0] {
            lappend offsets {*}$offset
        }
    }
    lsort -unique $offsets
} -result {0.0}

test plan-trunks-too-wide {} -body {
    plan ratio 1:1:1:1:1:1:1:1 fingers 4 finger_w 0.42 l 0.15 rows 8
} -returnCodes error -result {cell: the 18 trunks need 7.06 um, and the rows are only 4.12 um long}

# Rows that lack the last devices' buses still sit at an even pitch
test plan-centroids-eight-rows {} -body {
    set plan [plan ratio 1:1:1:1:1:1:1:1 fingers 8 rows 8 l 0.5]
    lsort -unique [concat {*}[dict values [swing::check_centroids cell [dict get $plan centres] 0]]]
} -result {0.0}

test plan-dummy-rows {} -body {
    set pattern [dict get [plan] pattern]
    set rows {}
    foreach shape [dict get [plan] shapes] {
        if {[lindex $shape 0] eq "ndiff"} {
            lappend rows [lindex $shape 2]
        }
    }
    list [llength $pattern] [llength [lsort -unique $rows]]
} -result {2 4}

# The ring as the structure check finds it, around the middle of a diffusion
proc ring_state {type ring layers} {
    set plan [plan type $type ring $ring]
    set diffusion {}
    set taps {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer in {ndiff pdiff} && $diffusion eq ""} {
            set diffusion [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        }
        if {$layer in $layers} {
            lappend taps [list $x0 $y0 $x1 $y1]
        }
    }
    lindex [swing::find_ring $taps $diffusion] 0
}

test plan-rings {} -body {
    list [ring_state n none {psd psc}] [ring_state n ptap {psd psc}] [ring_state n dnw {nsd nsc}] \
        [ring_state p none {nsd nsc}] [ring_state p ntap {nsd nsc}]
} -result {missing closed closed missing closed}

test plan-deep-well {} -body {
    set wells [lsearch -all -inline -index 0 [dict get [plan ring dnw] shapes] dnwell]
    list [llength $wells] [llength [lsearch -all -inline -index 0 [dict get [plan ring ptap] shapes] dnwell]]
} -result {1 0}

cleanupTests
