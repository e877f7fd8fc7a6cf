# Plans of the device row and the MOS decap, and the latch-up reach between taps

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing

set root [file dirname [file dirname [file normalize [info script]]]]

set base {
    plan_device_row {type n fingers 2 finger_w 4 l 0.5 ring ptap}
    plan_mos_decap  {type n fingers 2 finger_w 5 l 2 rows 2}
}
set cells {plan_device_row row_t plan_mos_decap mos_t}

proc plan {planner args} {
    swing::$planner [dict get $::cells $planner] {*}$args
}

# Plan with one parameter changed, or dropped when no value is given
proc plan_with {planner name args} {
    set parameters [dict get $::base $planner]
    if {[llength $args]} {
        dict set parameters $name [lindex $args 0]
    } else {
        dict unset parameters $name
    }
    plan $planner {*}$parameters
}

proc row {args} {
    plan plan_device_row {*}[dict merge [dict get $::base plan_device_row] $args]
}

proc decap {args} {
    plan plan_mos_decap {*}[dict merge [dict get $::base plan_mos_decap] $args]
}

# The generator's decaps, DBN and DBP
proc generator_decap {type} {
    decap type $type fingers 10 finger_w 25 l 10 rows 2
}

proc boxes_of {plan layer} {
    lmap shape [lsearch -all -inline -index 0 [dict get $plan shapes] $layer] {lrange $shape 1 4}
}

proc fingers_of {plan} {
    lindex [swing::plan_devices $plan] 0 end
}

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc reach {diffusions taps} {
    expr {double([swing::latchup_reach $diffusions $taps])}
}

# Middle of the leftmost gate on the first diffusion of the plan
proc first_gate {plan} {
    set diffusion [lindex [boxes_of $plan [swing::device [dict get $plan type] diff]] 0]
    lassign $diffusion x0 y0 x1 y1
    set gates {}
    foreach poly [boxes_of $plan poly] {
        lassign $poly a b c d
        set left [expr {max($a, $x0)}]
        set right [expr {min($c, $x1)}]
        set bottom [expr {max($b, $y0)}]
        set top [expr {min($d, $y1)}]
        if {$left < $right && $bottom < $top} {
            lappend gates [list $left $bottom $right $top]
        }
    }
    lassign [lindex [lsort -integer -index 0 $gates] 0] left bottom right top
    list [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]
}

# State of the ring that the taps of a layer draw around the first gate
proc ring_state {plan layer} {
    lindex [swing::find_ring [boxes_of $plan $layer] [first_gate $plan]] 0
}

# Least margin of the inner boxes, each in the outer box that encloses it best
proc least_margin {inners outers} {
    set least {}
    foreach inner $inners {
        lassign $inner a b c d
        set best {}
        foreach outer $outers {
            lassign $outer x0 y0 x1 y1
            set margin [expr {min($a - $x0, $b - $y0, $x1 - $c, $y1 - $d)}]
            if {$best eq "" || $margin > $best} {
                set best $margin
            }
        }
        if {$least eq "" || $best < $least} {
            set least $best
        }
    }
    return $least
}

# Parameters of both planners
foreach {planner cell} $cells {
    set names [dict keys [dict get $base $planner]]

    test device-$cell-base-passes {} -body {
        dict get [plan $planner {*}[dict get $base $planner]] cell
    } -result $cell

    foreach name $names {
        test device-$cell-missing-$name {} -body {
            plan_with $planner $name
        } -returnCodes error -result "$cell: parameter $name is missing"
    }

    test device-$cell-unknown {} -body {
        plan $planner {*}[dict get $base $planner] width 1
    } -returnCodes error -result "$cell: unknown parameter width (known: [join $names {, }])"

    test device-$cell-given-twice {} -body {
        plan $planner {*}[dict get $base $planner] l 4
    } -returnCodes error -result "$cell: parameter l is given twice"

    test device-$cell-odd-arguments {} -body {
        plan $planner {*}[dict get $base $planner] fingers
    } -returnCodes error -match glob -result "$cell: parameters must come in name and value pairs, got *"

    test device-$cell-type-unknown {} -body {
        plan_with $planner type x
    } -returnCodes error -result "$cell: parameter type: \"x\" is not one of n, p"

    # Garbled numbers
    set counts [expr {$planner eq "plan_mos_decap" ? {fingers rows} : {fingers}}]
    foreach name $counts {
        foreach {label value} {word abc exponent 1e empty {} hex 0x10} {
            test device-$cell-$name-not-whole-$label {} -body {
                plan_with $planner $name $value
            } -returnCodes error -result "$cell: parameter $name: \"$value\" is not a whole number"
        }
    }

    foreach name {finger_w l} {
        foreach {label value} {word abc range 1..2 empty {}} {
            test device-$cell-$name-not-a-number-$label {} -body {
                plan_with $planner $name $value
            } -returnCodes error -result "$cell: parameter $name: \"$value\" is not a number"
        }

        test device-$cell-$name-off-grid {} -body {
            plan_with $planner $name 1.003
        } -returnCodes error -result "$cell: parameter $name: 1.003 um is off the 0.005 um grid"
    }

    # Finger count
    test device-$cell-fingers-0-under-least {} -body {
        plan_with $planner fingers 0
    } -returnCodes error -result "$cell: parameter fingers: 0 is under the least allowed, 1"

    test device-$cell-fingers-65-over-greatest {} -body {
        plan_with $planner fingers 65
    } -returnCodes error -result "$cell: parameter fingers: 65 is over the greatest allowed, 64"

    set rows [expr {$planner eq "plan_mos_decap" ? 2 : 1}]
    foreach fingers {1 64} {
        test device-$cell-fingers-$fingers-passes {} -body {
            fingers_of [plan_with $planner fingers $fingers]
        } -result [expr {$fingers * $rows}]
    }

    # Gate length, from the device's own minimum
    foreach {type least under} {n 0.15 0.145 p 0.35 0.345} {
        set model [swing::device $type model]
        set typed [dict merge [dict get $base $planner] [list type $type]]
        if {$planner eq "plan_device_row"} {
            dict set typed ring none
        }

        test device-$cell-l-$type-$under-under-minimum {} -body {
            plan $planner {*}[dict merge $typed [list l $under]]
        } -returnCodes error -result "$cell: parameter l: $under um is under the $model minimum of $least um"

        test device-$cell-l-$type-$least-passes {} -body {
            dict get [plan $planner {*}[dict merge $typed [list l $least]]] l
        } -result $least

        test device-$cell-finger_w-$type-0.415-under-minimum {} -body {
            plan $planner {*}[dict merge $typed {finger_w 0.415}]
        } -returnCodes error -result "$cell: parameter finger_w: 0.415 um is under the $model minimum of 0.42 um"

        test device-$cell-finger_w-$type-0.42-passes {} -body {
            dict get [plan $planner {*}[dict merge $typed {finger_w 0.42}]] w
        } -result 0.42
    }

    test device-$cell-l-20.005-over-greatest {} -body {
        plan_with $planner l 20.005
    } -returnCodes error -result "$cell: parameter l: 20.005 um is over the greatest allowed, 20 um"

    test device-$cell-l-20-passes {} -body {
        dict get [plan_with $planner l 20] l
    } -result 20

    # Finger width, wider for the decap
    set widest [expr {$planner eq "plan_mos_decap" ? 26.5 : 10}]
    set over [format %.3f [expr {$widest + 0.005}]]
    test device-$cell-finger_w-$over-over-greatest {} -body {
        plan_with $planner finger_w $over
    } -returnCodes error -result "$cell: parameter finger_w: $over um is over the greatest allowed, $widest um"

    test device-$cell-finger_w-$widest-passes {} -body {
        dict get [plan_with $planner finger_w $widest] w
    } -result $widest
}

# Row ring
test device-row_t-ring-unknown {} -body {
    row ring pwell
} -returnCodes error -result {row_t: parameter ring: "pwell" is not one of none, ptap, ntap, dnw}

foreach {type ring allowed} {n ntap {none, ptap, dnw} p ptap {none, ntap} p dnw {none, ntap}} {
    test device-row_t-ring-$type-$ring-refused {} -body {
        row type $type ring $ring
    } -returnCodes error -result "row_t: parameter ring: [dict get {n {an nfet} p {a pfet}} $type] row takes $allowed, not $ring"
}

foreach {type ring} {n none n ptap n dnw p none p ntap} {
    test device-row_t-ring-$type-$ring-passes {} -body {
        dict get [row type $type ring $ring] ring
    } -result $ring
}

# Decap rows
test device-mos_t-rows-0-under-least {} -body {
    decap rows 0
} -returnCodes error -result {mos_t: parameter rows: 0 is under the least allowed, 1}

test device-mos_t-rows-9-over-greatest {} -body {
    decap rows 9
} -returnCodes error -result {mos_t: parameter rows: 9 is over the greatest allowed, 8}

foreach rows {1 8} {
    test device-mos_t-rows-$rows-passes {} -body {
        fingers_of [decap rows $rows]
    } -result [expr {2 * $rows}]
}

# Decap latch-up
foreach type {n p} {
    test device-mos_t-latchup-generator-$type {} -body {
        expr {[dict get [generator_decap $type] reach] <= 15000}
    } -result 1
}

# The widest finger keeps every point of the diffusion within LU.2 of a tap whatever
# the rows, fingers and length
foreach type {n p} {
    test device-mos_t-latchup-$type-widest-passes {} -body {
        set reach 0
        foreach rows {1 2 8} {
            foreach fingers {1 64} {
                foreach l {0.35 20} {
                    set plan [decap type $type fingers $fingers finger_w 26.5 l $l rows $rows]
                    set reach [expr {max($reach, [dict get $plan reach])}]
                }
            }
        }
        expr {$reach <= 15000}
    } -result 1
}

# A latch-up distance shorter than the kit's, so that the check itself refuses
foreach type {n p} {
    test device-mos_t-latchup-$type-refused {} -setup {
        set kept [swing::rule LU.2]
        set swing::rules(LU.2) 14.0
    } -body {
        decap type $type fingers 10 finger_w 25 l 10 rows 2
    } -cleanup {
        set swing::rules(LU.2) $kept
    } -returnCodes error -match glob -result "mos_t: parameter finger_w: a finger of 25 um reaches 14.1* um from the nearest tap, over the 14.0 um latch-up distance"
}

# Latch-up reach by hand, on a diffusion 2000 wide and 10000 high. Between two taps
# the worst point is where both are equally far, (10000 + below + above) / 2 from
# either, unless that lies past the diffusion's far edge.
set diffusion {0 0 2000 10000}
proc tap_below {gap} {
    list -100 [expr {-$gap - 500}] 2100 [expr {-$gap}]
}
proc tap_above {gap} {
    list -100 [expr {10000 + $gap}] 2100 [expr {10500 + $gap}]
}

test device-reach-below-only {} -body {
    reach [list $diffusion] [list [tap_below 1000]]
} -result 11000.0

test device-reach-above-only {} -body {
    reach [list $diffusion] [list [tap_above 3000]]
} -result 13000.0

test device-reach-flush-tap {} -body {
    reach [list $diffusion] {{0 -500 2000 0}}
} -result 10000.0

test device-reach-equal-gaps {} -body {
    reach [list $diffusion] [list [tap_below 1000] [tap_above 1000]]
} -result 6000.0

test device-reach-unequal-gaps-either-order {} -body {
    list [reach [list $diffusion] [list [tap_below 1000] [tap_above 3000]]] \
        [reach [list $diffusion] [list [tap_above 3000] [tap_below 1000]]]
} -result {7000.0 7000.0}

test device-reach-nearer-above-then-below {} -body {
    list [reach [list $diffusion] [list [tap_below 3000] [tap_above 1000]]] \
        [reach [list $diffusion] [list [tap_below 1000] [tap_above 3000]]]
} -result {7000.0 7000.0}

test device-reach-nearest-of-two-below {} -body {
    list [reach [list $diffusion] [list [tap_below 4000] [tap_below 1000] [tap_above 3000]]] \
        [reach [list $diffusion] [list [tap_below 1000] [tap_below 4000] [tap_above 3000]]]
} -result {7000.0 7000.0}

# A far tap on the other side leaves the near one alone to decide
test device-reach-far-tap-beyond-height {} -body {
    list [reach [list $diffusion] [list [tap_below 0] [tap_above 12000]]] \
        [reach [list $diffusion] [list [tap_below 12000] [tap_above 0]]]
} -result {10000.0 10000.0}

test device-reach-narrow-tap-ignored {} -body {
    reach [list $diffusion] [list {100 -1500 1900 -1000} [tap_below 5000]]
} -result 15000.0

test device-reach-only-narrow-tap {} -body {
    reach [list $diffusion] {{100 -1500 1900 -1000} {-100 11000 1900 11500}}
} -returnCodes error -result {swing: no tap spans the diffusion at 0 0 2000 10000}

test device-reach-no-tap {} -body {
    reach [list $diffusion] {}
} -returnCodes error -result {swing: no tap spans the diffusion at 0 0 2000 10000}

test device-reach-overlapping-tap {} -body {
    reach [list $diffusion] [list [tap_below 1000] {-100 9000 2100 11000}]
} -returnCodes error -result {swing: a tap overlaps the diffusion at 0 0 2000 10000}

# 11000 for the tall diffusion, 4000 + 1000 for the short one
test device-reach-worst-of-two {} -body {
    set short {5000 0 7000 4000}
    set tap {-100 -1500 7100 -1000}
    list [reach [list $diffusion $short] [list $tap]] [reach [list $short $diffusion] [list $tap]]
} -result {11000.0 11000.0}

# Ports
test device-row_t-ports {} -body {
    list [dict get [row ring ptap] ports] [dict get [row ring none] ports] \
        [dict get [row type p ring ntap] ports] [dict get [row ring dnw] ports]
} -result {{D G S B} {D G S B} {D G S B} {D G S B NW}}

test device-mos_t-ports {} -body {
    list [dict get [decap type n] ports] [dict get [decap type p] ports]
} -result {{G VSS} {G VDD}}

# Devices
test device-row_t-devices-1-finger {} -body {
    swing::plan_devices [row fingers 1]
} -result {{XM D G S B n 4000 500 1} {XDUM1 D S S B n 4000 500 1} {XDUM2 S S S B n 4000 500 1}}

test device-row_t-devices-2-fingers {} -body {
    swing::plan_devices [row fingers 2]
} -result {{XM D G S B n 8000 500 2} {XDUM1 S S S B n 4000 500 1} {XDUM2 S S S B n 4000 500 1}}

test device-mos_t-devices-n {} -body {
    dict get [generator_decap n] devices
} -result {{XC VSS G VSS VSS n 500000 10000 20}}

test device-mos_t-devices-p {} -body {
    dict get [decap type p fingers 3 finger_w 5 l 2 rows 4] devices
} -result {{XC VDD G VDD VDD p 60000 2000 12}}

# Gate area and capacitance. Cox is 3.9 x 8.854e-18 / 4.148e-3 = 8.3246 fF/um2 for
# the nfet and 3.9 x 8.854e-18 / 4.23e-3 = 8.1633 fF/um2 for the pfet.
set cox [dict create n [expr {3.9 * 8.854e-18 / 4.148e-3}] p [expr {3.9 * 8.854e-18 / 4.23e-3}]]

test device-cox-n {} -body {
    list [near [swing::cox n] [dict get $cox n] 1e-6] [format %.2f [expr {[swing::cox n] * 1e15}]]
} -result {1 8.32}

test device-cox-p {} -body {
    near [swing::cox p] [dict get $cox p] 1e-6
} -result 1

foreach {type area} {n 5000 p 5000} {
    test device-mos_t-gate-area-$type {} -body {
        dict get [generator_decap $type] gate_area
    } -result $area

    test device-mos_t-nominal-$type {} -body {
        near [dict get [generator_decap $type] nominal] [expr {[dict get $cox $type] * $area}] 1e-6
    } -result 1
}

test device-mos_t-gate-area-small {} -body {
    dict get [decap fingers 3 finger_w 5 l 2 rows 4] gate_area
} -result 120

test device-mos_t-bbox-of-shapes {} -body {
    set plan [generator_decap n]
    expr {[dict get $plan bbox] eq [swing::bbox_of [dict get $plan shapes]]}
} -result 1

foreach type {n p} {
    test device-mos_t-gate-fraction-$type {} -body {
        set plan [generator_decap $type]
        lassign [swing::footprint [dict get $plan shapes]] x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0) / 1e6}]
        set fraction [dict get $plan gate_fraction]
        list [near $fraction [expr {[dict get $plan gate_area] / $area}] 1e-9] \
            [expr {$fraction > 0.7 && $fraction < 0.9}]
    } -result {1 1}
}

# Rings, found as the structure check finds them
test device-mos_t-ring-n {} -body {
    ring_state [generator_decap n] psd
} -result closed

test device-mos_t-ring-p {} -body {
    ring_state [generator_decap p] nsd
} -result closed

foreach {type ring layer state} {n none psd missing p none nsd missing n ptap psd closed p ntap nsd closed n dnw nsd closed} {
    test device-row_t-ring-$type-$ring-$state {} -body {
        ring_state [row type $type ring $ring] $layer
    } -result $state
}

test device-mos_t-nwell-over-pdiff {} -body {
    set plan [generator_decap p]
    set pdiffs [boxes_of $plan pdiff]
    list [llength $pdiffs] [expr {[least_margin $pdiffs [boxes_of $plan nwell]] >= [swing::rulenm difftap.8]}]
} -result {2 1}

# Structure rules
foreach {ring net} {none B ptap B ntap B dnw NW} {
    test device-structure-device_row-$ring {} -body {
        swing::structure_rules row_t device_row [list type n fingers 1 finger_w 4 l 0.5 ring $ring]
    } -result [list $ring $net 0 1]
}

test device-structure-device_row-no-ring {} -body {
    swing::structure_rules row_t device_row {type n fingers 1 finger_w 4 l 0.5}
} -returnCodes error -match glob -result {row_t: *ring*}

foreach {type rules} {n {ptap VSS 0 0} p {ntap VDD 0 0}} {
    test device-structure-mos_decap-$type {} -body {
        swing::structure_rules mos_t mos_decap [list type $type fingers 10 finger_w 25 l 10 rows 2]
    } -result $rules
}

test device-structure-mos_decap-no-type {} -body {
    swing::structure_rules mos_t mos_decap {fingers 10 finger_w 25 l 10 rows 2}
} -returnCodes error -match glob -result {mos_t: *type*}

test device-structure-mos_decap-garbled-type {} -body {
    swing::structure_rules mos_t mos_decap {type nfet fingers 10 finger_w 25 l 10 rows 2}
} -returnCodes error -match glob -result {mos_t: *nfet*}

# Cells of the grid
set grid [swing::read_grid [file join $root cells primitives.txt]]
set devices {}
foreach entry $grid {
    if {[lindex $entry 1] in {device_row mos_decap}} {
        lappend devices $entry
    }
}

test device-grid-cells {} -body {
    lmap entry $devices {lindex $entry 0}
} -result {row_p_f1_l20_w0p5 row_n_f1_l0p5_w4 row_n_f1_l4_w2 row_n_f2_l0p5 row_p_f2_l0p5 mosdecap_n_w500_l10 mosdecap_p_w500_l10 mosdecap_n_w20_l2 mosdecap_p_w20_l2 mosdecap_n_w10_l2 mosdecap_p_w10_l2}

foreach entry $devices {
    lassign $entry cell primitive parameters
    test device-grid-$cell-plans {} -body {
        dict get [swing::plan_$primitive $cell {*}$parameters] cell
    } -result $cell
}

# Start-up devices MS1 to MS4, and the decaps DBN and DBP
proc grid_devices {cell} {
    foreach entry $::devices {
        lassign $entry name primitive parameters
        if {$name eq $cell} {
            return [swing::plan_devices [swing::plan_$primitive $cell {*}$parameters]]
        }
    }
    error "no grid cell $cell"
}

foreach {cell device} {
    row_p_f1_l20_w0p5   {XM D G S B p 500 20000 1}
    row_n_f1_l0p5_w4    {XM D G S B n 4000 500 1}
    row_n_f1_l4_w2      {XM D G S B n 2000 4000 1}
    mosdecap_n_w500_l10 {XC VSS G VSS VSS n 500000 10000 20}
    mosdecap_p_w500_l10 {XC VDD G VDD VDD p 500000 10000 20}
} {
    test device-grid-$cell-size {} -body {
        lindex [grid_devices $cell] 0
    } -result $device
}

cleanupTests
