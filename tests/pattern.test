# Finger sequences, region nets and the finished plans of the pair and the stack

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing

# Pair sequences
test pair_sequence-abba-2 {} -body {
    swing::pair_sequence ABBA 2
} -result {A B B A}

test pair_sequence-abba-4 {} -body {
    swing::pair_sequence ABBA 4
} -result {A B B A A B B A}

test pair_sequence-abab-2 {} -body {
    swing::pair_sequence ABAB 2
} -result {A A B B}

test pair_sequence-abab-4 {} -body {
    swing::pair_sequence ABAB 4
} -result {A A B B A A B B}

test pair_sequence-abba-odd {} -body {
    swing::pair_sequence ABBA 3
} -returnCodes error -result {swing: pattern ABBA needs an even number of fingers a device, not 3}

test pair_sequence-abab-odd {} -body {
    swing::pair_sequence ABAB 5
} -returnCodes error -result {swing: pattern ABAB needs an even number of fingers a device, not 5}

test pair_sequence-abba-zero {} -body {
    swing::pair_sequence ABBA 0
} -returnCodes error -result {swing: pattern ABBA needs an even number of fingers a device, not 0}

test pair_sequence-abab-zero {} -body {
    swing::pair_sequence ABAB 0
} -returnCodes error -result {swing: pattern ABAB needs an even number of fingers a device, not 0}

# Stack sequences
proc count {sequence device} {
    llength [lsearch -all -exact $sequence $device]
}

test stack_sequence-2-by-2 {} -body {
    swing::stack_sequence 2 2
} -result {M C C C C M}

test stack_sequence-8-by-2-counts {} -body {
    set sequence [swing::stack_sequence 8 2]
    list [count $sequence M] [count $sequence C] [llength $sequence]
} -result {8 16 24}

test stack_sequence-8-by-1-counts {} -body {
    set sequence [swing::stack_sequence 8 1]
    list [count $sequence M] [count $sequence C]
} -result {8 8}

test stack_sequence-odd {} -body {
    swing::stack_sequence 3 2
} -returnCodes error -result {swing: a cascode stack needs an even number of mirror fingers, not 3}

test stack_sequence-zero {} -body {
    swing::stack_sequence 0 2
} -returnCodes error -result {swing: a cascode stack needs an even number of mirror fingers, not 0}

# Region nets
set pair_terminals {A {DA S} B {DB S}}
set stack_terminals {M {MID S} C {D MID}}

test region_nets-abba {} -body {
    swing::region_nets {A B B A} $pair_terminals
} -result {DA S DB S DA}

test region_nets-abab-sources-at-ends {} -body {
    swing::region_nets {A A B B} $pair_terminals
} -result {S DA S DB S}

test region_nets-stack {} -body {
    swing::region_nets {M C C M} $stack_terminals
} -result {S MID D MID S}

test region_nets-single-finger-abab-fails {} -body {
    swing::region_nets {A B A B} $pair_terminals
} -returnCodes error -result {swing: the fingers ABAB cannot share one diffusion}

# The order of the terminals dict must not change the walk.
foreach {label sequence forward backward} {
    abba  {A B B A A B B A}  {A {DA S} B {DB S}}  {B {DB S} A {DA S}}
    abab  {A A B B A A B B}  {A {DA S} B {DB S}}  {B {DB S} A {DA S}}
    stack {M C C C C M}      {M {MID S} C {D MID}}  {C {D MID} M {MID S}}
} {
    test region_nets-$label-device-order {} -body {
        expr {[swing::region_nets $sequence $forward] eq [swing::region_nets $sequence $backward]}
    } -result 1
}

# End dummies
test add_dummies-one-each-end {} -body {
    swing::add_dummies {A B B A} {DA S DB S DA} S 1
} -result {{DUM A B B A DUM} {S DA S DB S DA S}}

# Centroids
proc centroids {sequence} {
    list [swing::centroid $sequence A] [swing::centroid $sequence B]
}

test centroid-abba-2-common {} -body {
    lassign [centroids [swing::pair_sequence ABBA 2]] a b
    expr {$a == $b}
} -result 1

test centroid-abba-4-common {} -body {
    lassign [centroids [swing::pair_sequence ABBA 4]] a b
    expr {$a == $b}
} -result 1

test centroid-abab-2-apart {} -body {
    lassign [centroids [swing::pair_sequence ABAB 2]] a b
    expr {$a == $b}
} -result 0

test centroid-abab-4-apart {} -body {
    lassign [centroids [swing::pair_sequence ABAB 4]] a b
    expr {$a == $b}
} -result 0

# Whole plans of a few grid cells
proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}
}

proc shapes_on {plan layers} {
    set found {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] in $layers} {
            lappend found [lrange $shape 1 end]
        }
    }
    return $found
}

proc point_to_box {x y box} {
    lassign $box x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0, $y - $y1)}]
    expr {hypot($dx, $dy)}
}

# Fingers whose nets are not their device's drain and source
proc misjoined_fingers {plan} {
    set wrong {}
    set index 0
    foreach finger [dict get $plan fingers] {
        lassign $finger device left right
        if {$device ne "DUM"} {
            set pins [dict get $plan terminals $device]
            if {[lsort [list $left $right]] ne [lsort $pins]} {
                lappend wrong "$index $device $left $right"
            }
        }
        incr index
    }
    swing::row_devices $plan
    return $wrong
}

# Each end finger must be a dummy beside the rail whose gate contact reaches the rail
# strap through li. Gate contacts are planned in finger order, diffusion contacts in
# region order.
proc dummy_faults {plan} {
    set faults {}
    set fingers [dict get $plan fingers]
    set regions [dict get $plan regions]
    set rail [dict get $plan rail]
    set contacts [shapes_on $plan {ndc pdc}]
    set pads [shapes_on $plan pc]
    set li [shapes_on $plan li]
    set last [expr {[llength $fingers] - 1}]
    foreach {finger region} [list 0 0 $last [expr {$last + 1}]] {
        if {[lindex $fingers $finger 0] ne "DUM"} {
            lappend faults "finger $finger is not a dummy"
            continue
        }
        if {[lindex $regions $region] ne $rail} {
            lappend faults "region $region is not on $rail"
        }
        set reached 0
        foreach bridge $li {
            if {![overlaps $bridge [lindex $pads $finger]]} {
                continue
            }
            foreach strap $li {
                if {[overlaps $strap $bridge] && [overlaps $strap [lindex $contacts $region]]} {
                    set reached 1
                }
            }
        }
        if {!$reached} {
            lappend faults "the gate of dummy $finger does not reach the $rail strap"
        }
    }
    foreach device [swing::row_devices $plan] {
        lassign $device name drain gate source
        if {[string match XDUM* $name] && ($gate ne $rail || $source ne $rail)} {
            lappend faults "$name has gate $gate and source $source"
        }
    }
    return $faults
}

# Farthest distance from a diffusion corner to the body tap stripe, in nm
proc tap_reach {plan} {
    set taps [shapes_on $plan {psd nsd}]
    set reach 0.0
    foreach box [shapes_on $plan {ndiff pdiff}] {
        lassign $box x0 y0 x1 y1
        foreach {x y} [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
            set nearest Inf
            foreach tap $taps {
                set nearest [expr {min($nearest, [point_to_box $x $y $tap])}]
            }
            set reach [expr {max($reach, $nearest)}]
        }
    }
    return $reach
}

proc unlabelled_ports {plan} {
    set nets [lmap label [dict get $plan labels] {lindex $label 0}]
    lmap port [dict get $plan ports] {
        if {$port in $nets} continue
        set port
    }
}

proc off_grid {plan} {
    set step [swing::rulenm grid]
    set wrong {}
    foreach item [concat [dict get $plan shapes] [dict get $plan labels]] {
        foreach value [lrange $item end-3 end] {
            if {![string is integer -strict $value] || $value % $step} {
                lappend wrong $item
                break
            }
        }
    }
    return $wrong
}

set latchup [expr {[swing::rule LU.2] * 1000.0}]

foreach {cell planner parameters} {
    pair_n_f2_l0p5       plan_pair           {type n fingers 2 finger_w 4 l 0.5 pattern ABBA}
    pair_p_f4_l4         plan_pair           {type p fingers 4 finger_w 4 l 4 pattern ABBA}
    pair_n_f4_l0p5_abab  plan_pair           {type n fingers 4 finger_w 4 l 0.5 pattern ABAB}
    pair_p_f4_l4_abab    plan_pair           {type p fingers 4 finger_w 4 l 4 pattern ABAB}
    stack_n_quarter      plan_cascode_stack  {type n fingers 2 finger_w 4 l 4 multiple 2}
    stack_p_unit         plan_cascode_stack  {type p fingers 16 finger_w 4 l 4 multiple 2}
} {
    set plan [swing::$planner $cell {*}$parameters]

    test plan-$cell-fingers-join-drain-and-source {} -body {
        misjoined_fingers $plan
    } -result {}

    test plan-$cell-dummies-at-ends-on-rail {} -body {
        dummy_faults $plan
    } -result {}

    test plan-$cell-tap-within-latchup {} -body {
        expr {[tap_reach $plan] <= $latchup}
    } -result 1

    test plan-$cell-ports-labelled {} -body {
        unlabelled_ports $plan
    } -result {}

    test plan-$cell-on-grid {} -body {
        off_grid $plan
    } -result {}
}

cleanupTests
