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

# Diffusion breaks in a row: A on source S, B on source R
proc split_row {sequence regions {l 0.5}} {
    swing::plan_row [dict create cell c type n l $l w 1 sequence $sequence regions $regions \
        terminals {A {D S} B {D R}} gates {A {G top} B {G top}} bottom {S R} top {D G} \
        body B rail S risers 1]
}

# Net of each region, in x order, by the bus that its strap's via lands on
proc strap_nets {plan} {
    set shapes [dict get $plan shapes]
    set nets {}
    foreach contact [lsearch -all -inline -index 0 $shapes ndc] {
        lassign $contact - x0 - x1
        foreach cut [lsearch -all -inline -index 0 $shapes mcon] {
            lassign $cut - c0 y0 c1 y1
            if {$c0 != $x0 || $c1 != $x1} {
                continue
            }
            foreach label [dict get $plan labels] {
                lassign $label net layer b0 b1 b2 b3
                if {$net ne "B" && $y0 >= $b1 && $y1 <= $b3} {
                    lappend nets $net
                }
            }
        }
    }
    return $nets
}

test plan_row-break-two-diffusions {} -body {
    set plan [split_row {A A | B B} {S D S R D R}]
    lsearch -all -inline -index 0 [dict get $plan shapes] ndiff
} -result {{ndiff 0 0 1850 1000} {ndiff 2120 0 3970 1000}}

test plan_row-break-regions {} -body {
    set plan [split_row {A A | B B} {S D S R D R}]
    list [strap_nets $plan] [dict get $plan fingers]
} -result {{S D S R D R} {{A S D} {A D S} {B R D} {B D R}}}

# Regions beside the break, the gap, and the strap's distance from its gate: at long L
# the strap keeps licon.11 from the gate, at short L it sits where an inner strap would
foreach {l result} {0.5 {285 270 285 55} 0.15 {410 270 410 180}} {
    test plan_row-break-widths-l-$l {} -body {
        set plan [split_row {A A | B B} {S D S R D R} $l]
        lassign [lsearch -all -inline -index 0 [dict get $plan shapes] ndiff] first second
        set gatex [dict get $plan gatex]
        set strap [lindex [lsearch -all -inline -index 0 [dict get $plan shapes] ndc] 2]
        list [expr {[lindex $first 3] - [lindex $gatex 1 1]}] \
            [expr {[lindex $second 1] - [lindex $first 3]}] \
            [expr {[lindex $gatex 2 0] - [lindex $second 1]}] \
            [expr {[lindex $strap 1] - [lindex $gatex 1 1]}]
    } -result $result
}

foreach {label sequence regions} {
    at-start    {| A A}       {S S D S}
    at-end      {A A |}       {S D S S}
    two-in-row  {A A | | B B} {S D S R R D R}
} {
    test plan_row-break-$label {} -body {
        split_row $sequence $regions
    } -returnCodes error -result {c: a diffusion break must stand between two fingers}
}

test plan_row-break-region-count {} -body {
    split_row {A A | B B} {S D S D R}
} -returnCodes error -result {c: 5 regions for 4 fingers and 1 diffusion breaks}

test plan_row-region-count-without-break {} -body {
    split_row {A A} {S D}
} -returnCodes error -result {c: 2 regions for 2 fingers and 0 diffusion breaks}

# A break where any row changes net, whichever row it is
test unit_rows-break-from-either-row {} -body {
    set units {{{M1 M1} {S D1 S}} {{M2 M2} {R D2 R}}}
    lmap pattern {{{1 1} {1 2}} {{1 2} {1 1}} {{1 1} {1 1}}} {
        lindex [swing::unit_rows $pattern $units] 1
    }
} -result {1 1 {}}

# Mirror arrays of named nets
test plan-sources-breaks {} -body {
    set plan [plan ratio 1:1 sources {S R}]
    set rows [dict create]
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1
        if {$layer eq "ndiff"} {
            dict lappend rows $y0 [list $x0 $x1]
        }
    }
    set gaps [lsort -unique [lmap {y spans} $rows {
        expr {[lindex $spans 1 0] - [lindex $spans 0 1]}
    }]]
    list [dict get $plan breaks] [lsort -unique [lmap spans [dict values $rows] {llength $spans}]] $gaps
} -result {1 2 270}

test plan-sources-ports {} -body {
    dict get [plan ratio 1:1 sources {S R}] ports
} -result {D1 D2 G1 G2 S R B}

test plan-sources-devices {} -body {
    dict get [plan ratio 1:1 sources {S R}] devices
} -result {{XM1 D1 G1 S B n 16000 4000 4} {XM2 D2 G2 R B n 16000 4000 4} {XDUM S S S B n 56000 4000 14} {XDUM_R R S S B n 8000 4000 2}}

test plan-sources-spice {} -body {
    set path [file join [tcltest::temporaryDirectory] array_sources.spice]
    swing::write_spice [plan ratio 1:1 sources {S R} gates {G G}] $path
    set in [open $path]
    set text [read $in]
    close $in
    file delete $path
    lsearch -all -inline -regexp [split $text \n] {^(\.subckt|X)}
} -result {{.subckt cell D1 D2 G S R B} {XM1 D1 G S B sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4} {XM2 D2 G R B sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4} {XDUM S S S B sky130_fd_pr__nfet_01v8 w=56 l=4 nf=14} {XDUM_R R S S B sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2}}

test plan-shared-gate {} -body {
    set plan [plan ratio 1:1 gates {G G}]
    list [dict get $plan ports] [llength [lsearch -all -index 0 [dict get $plan labels] G]]
} -result {{D1 D2 G S B} 1}

test plan-rail-of-its-own {} -body {
    lmap device [dict get [plan ratio 1:1 sources {S R} rail X] devices] {lrange $device 0 3}
} -result {{XM1 D1 G1 S} {XM2 D2 G2 R} {XDUM X X X} {XDUM_S S X X} {XDUM_R R X X}}

foreach name {sources gates drains} {
    test plan-$name-count {} -body {
        plan ratio 1:1 $name {N1 N2 N3}
    } -returnCodes error -result "cell: parameter $name: 3 nets for 2 devices"
}

foreach net {D2 G1} {
    test plan-rail-$net {} -body {
        plan ratio 1:1 rail $net
    } -returnCodes error -result "cell: parameter rail: $net is a drain or gate net, and the dummies' rail must be a source net or a net of its own"
}

test plan-rail-two-nets {} -body {
    plan ratio 1:1 rail {S R}
} -returnCodes error -result {cell: parameter rail: one net, not 2}

foreach {name nets} {drains {D1 B} gates {B G2} sources {S B} rail B} {
    test plan-body-in-$name {} -body {
        plan ratio 1:1 $name $nets
    } -returnCodes error -result {cell: the net B is the array's body, and no device may take it}
}

test plan-source-is-drain {} -body {
    plan ratio 1:1 sources {S D2}
} -returnCodes error -result {cell: parameter sources: a device has D2 as both drain and source}

# Arrays of cascode stacks
set stacks_good {type n ratio 1:2 fingers 4 finger_w 4 l 4 multiple 2 rows 2 ring ptap}

proc stacks {args} {
    global stacks_good
    swing::plan_cascode_array stacks {*}[dict merge $stacks_good $args]
}

test stacks-ports {} -body {
    list [dict get [stacks] ports] [dict get [stacks sources {S R} ring none] ports]
} -result {{D1 D2 G GC X1 X2 S B} {D1 D2 G GC X1 X2 S R B}}

# Mk has fingers * part fingers, Ck multiple times as many
test stacks-devices {} -body {
    dict get [stacks sources {S R}] devices
} -result {{XM1 X1 G S B n 16000 4000 4} {XC1 D1 GC X1 B n 32000 4000 8} {XM2 X2 G R B n 32000 4000 8} {XC2 D2 GC X2 B n 64000 4000 16} {XDUM S S S B n 160000 4000 40} {XDUM_R R S S B n 16000 4000 4}}

test stacks-breaks {} -body {
    list [dict get [stacks] breaks] [dict get [stacks sources {S R}] breaks]
} -result {{} {1 2}}

test stacks-diode-drain {} -body {
    lrange [lindex [dict get [stacks drains {G D2}] devices] 1] 0 3
} -result {XC1 G GC X1}

foreach {type ring cascode article} {n ptap p a p ntap n an} {
    test stacks-cascode-$cascode-on-$type {} -body {
        stacks type $type ring $ring cascode $cascode
    } -returnCodes error -result "stacks: parameter cascode: $article ${cascode}fet cascode cannot stand on the diffusion of ${type}fet mirror devices, and a stack shares one diffusion"
}

test stacks-cascode-same-type {} -body {
    list [dict get [stacks cascode n] generator] [dict get [stacks type p ring ntap cascode p] generator]
} -result {swing::cascode_array swing::cascode_array}

test stacks-odd-units {} -body {
    stacks ratio 1:1 fingers 2
} -returnCodes error -result {stacks: parameter ratio: devices 1, 2 have an odd number of units, and a grid of 2 by 1 units has no centre place, so they cannot be placed common-centroid}

test stacks-rows-uneven {} -body {
    stacks rows 4
} -returnCodes error -result {stacks: parameter rows: 6 units do not fill 4 rows evenly}

test stacks-odd-fingers {} -body {
    stacks fingers 3
} -returnCodes error -result {stacks: parameter fingers: 3 is odd, and a block of the stack holds two mirror fingers}

test stacks-fingers-just-past {} -body {
    stacks ratio 128:1 fingers 2 multiple 1
} -returnCodes error -result {stacks: parameter ratio: 128:1 at 2 fingers and a cascode of 1 times makes 516 fingers, over the greatest allowed, 512}

test stacks-fingers-at-limit {} -body {
    lmap device [dict get [stacks ratio 63:1 fingers 4 multiple 1 finger_w 1 l 0.5] devices] {lindex $device end}
} -result {252 252 4 4 520}

foreach {name nets} {sources {S X1} sources {GC S} drains {D1 X2} drains {GC D2}} {
    set net [lsearch -inline -regexp $nets {^(X|GC)}]
    test stacks-$name-on-$net {} -body {
        stacks $name $nets
    } -returnCodes error -result "stacks: the net $net is the node under a cascode or the cascodes' gate, and no drain or source may take it"
}

test stacks-source-is-gate {} -body {
    stacks sources {S G}
} -returnCodes error -result {stacks: parameter sources: G is also the mirror gate}

test stacks-source-is-drain {} -body {
    stacks sources {D1 S}
} -returnCodes error -result {stacks: parameter sources: D1 is also the drain of its stack}

test stacks-rail-on-gate {} -body {
    stacks rail GC
} -returnCodes error -result {stacks: parameter rail: GC is a drain or gate net, and the dummies' rail must be a source net or a net of its own}

foreach {label nets message} {
    digit   {1D D2}   {parameter drains: "1D" is not a net name (a letter, then letters, digits or underscores)}
    count   {D1 D2 D3} {parameter drains: 3 nets for 2 devices}
} {
    test stacks-drains-$label {} -body {
        stacks drains $nets
    } -returnCodes error -result "stacks: $message"
}

test stacks-drains-garbled {} -body {
    stacks drains "\{D1 D2"
} -returnCodes error -result "stacks: parameter drains: \"\{D1 D2\" is not a list of net names"

# The planner stops the cell when a centroid lies over half a finger pitch out, so a
# plan is a passed check
set grid [swing::read_grid [file join [file dirname [file dirname [file normalize [info script]]]] cells primitives.txt]]
foreach {cell count} {stacks_n_biasgen 6 stacks_p_biasgen 3} {
    set parameters [lindex [lsearch -inline -index 0 $grid $cell] 2]

    test stacks-grid-$cell-centroids {} -body {
        set plan [swing::plan_cascode_array $cell {*}$parameters]
        dict size [dict get $plan centres]
    } -result [expr {2 * $count}]

    # Rows with and without a second source bus still sit at an even pitch
    test stacks-grid-$cell-even-pitch {} -body {
        set plan [swing::plan_cascode_array $cell {*}$parameters]
        lsort -unique [concat {*}[dict values [swing::check_centroids $cell [dict get $plan centres] 0]]]
    } -result {0.0}
}

cleanupTests
