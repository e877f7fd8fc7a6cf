# Parameter checks of the pair and the cascode stack

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing

set base {
    plan_pair           {type n fingers 2 finger_w 1 l 0.5 pattern ABBA}
    plan_cascode_stack  {type n fingers 2 finger_w 1 l 0.5 multiple 1}
}
set cells {plan_pair pair_t plan_cascode_stack stack_t}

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

foreach {planner cell} $cells {
    set names [dict keys [dict get $base $planner]]

    # Argument list
    test params-$cell-base-passes {} -body {
        dict get [plan $planner {*}[dict get $base $planner]] cell
    } -result $cell

    foreach name $names {
        test params-$cell-missing-$name {} -body {
            plan_with $planner $name
        } -returnCodes error -match glob -result "$cell: parameter $name is missing"
    }

    test params-$cell-unknown {} -body {
        plan $planner {*}[dict get $base $planner] width 1
    } -returnCodes error -match glob -result "$cell: unknown parameter width *"

    test params-$cell-given-twice {} -body {
        plan $planner {*}[dict get $base $planner] fingers 4
    } -returnCodes error -match glob -result "$cell: parameter fingers is given twice"

    test params-$cell-odd-arguments {} -body {
        plan $planner {*}[dict get $base $planner] fingers
    } -returnCodes error -match glob -result "$cell: parameters must come in name and value pairs*"

    # Not numbers
    foreach {label value} {abc abc exponent 1e empty {} hex 0x10} {
        test params-$cell-fingers-not-a-number-$label {} -body {
            plan_with $planner fingers $value
        } -returnCodes error -match glob -result "$cell: parameter fingers: \"*\" is not a whole number"

        foreach name {finger_w l} {
            test params-$cell-$name-not-a-number-$label {} -body {
                plan_with $planner $name $value
            } -returnCodes error -match glob -result "$cell: parameter $name: \"*\" is not a number"
        }
    }

    # Finger count
    foreach fingers {0 1} {
        test params-$cell-fingers-$fingers-under-least {} -body {
            plan_with $planner fingers $fingers
        } -returnCodes error -match glob -result "$cell: parameter fingers: $fingers is under the least allowed, 2"
    }

    test params-$cell-fingers-3-odd {} -body {
        plan_with $planner fingers 3
    } -returnCodes error -match glob -result "$cell: parameter fingers: 3 is odd*"

    test params-$cell-fingers-65-over-greatest {} -body {
        plan_with $planner fingers 65
    } -returnCodes error -match glob -result "$cell: parameter fingers: 65 is over the greatest allowed, 64"

    foreach fingers {2 64} {
        test params-$cell-fingers-$fingers-passes {} -body {
            set sequence [dict get [plan_with $planner fingers $fingers] sequence]
            llength [lsearch -all -not -exact $sequence DUM]
        } -result [expr {2 * $fingers}]
    }

    # Gate length
    foreach {type least under} {n 0.15 0.145 p 0.35 0.345} {
        set model [swing::device $type model]
        test params-$cell-l-$type-$under-under-minimum {} -body {
            plan $planner {*}[dict merge [dict get $base $planner] [list type $type l $under]]
        } -returnCodes error -match glob -result "$cell: parameter l: $under um is under the $model minimum of $least um"

        test params-$cell-l-$type-$least-passes {} -body {
            dict get [plan $planner {*}[dict merge [dict get $base $planner] [list type $type l $least]]] l
        } -result $least
    }

    test params-$cell-l-20.005-over-greatest {} -body {
        plan_with $planner l 20.005
    } -returnCodes error -match glob -result "$cell: parameter l: 20.005 um is over the greatest allowed, 20 um"

    test params-$cell-l-20-passes {} -body {
        dict get [plan_with $planner l 20] l
    } -result 20

    # Finger width
    test params-$cell-finger_w-0.415-under-minimum {} -body {
        plan_with $planner finger_w 0.415
    } -returnCodes error -match glob -result "$cell: parameter finger_w: 0.415 um is under the sky130_fd_pr__nfet_01v8 minimum of 0.42 um"

    test params-$cell-finger_w-0.42-passes {} -body {
        dict get [plan_with $planner finger_w 0.42] w
    } -result 0.42

    test params-$cell-finger_w-10.005-over-greatest {} -body {
        plan_with $planner finger_w 10.005
    } -returnCodes error -match glob -result "$cell: parameter finger_w: 10.005 um is over the greatest allowed, 10 um"

    test params-$cell-finger_w-10-passes {} -body {
        dict get [plan_with $planner finger_w 10] w
    } -result 10

    # Grid
    foreach name {finger_w l} {
        test params-$cell-$name-off-grid {} -body {
            plan_with $planner $name 0.502
        } -returnCodes error -match glob -result "$cell: parameter $name: 0.502 um is off the 0.005 um grid"
    }

    # Device type
    test params-$cell-type-unknown {} -body {
        plan_with $planner type x
    } -returnCodes error -match glob -result "$cell: parameter type: \"x\" is not one of n, p"
}

# Pair pattern
foreach pattern {AABB abba} {
    test params-pair_t-pattern-$pattern-unknown {} -body {
        plan_with plan_pair pattern $pattern
    } -returnCodes error -match glob -result "pair_t: parameter pattern: \"$pattern\" is not one of ABBA, ABAB"
}

# Stack multiple
test params-stack_t-multiple-0-under-least {} -body {
    plan_with plan_cascode_stack multiple 0
} -returnCodes error -match glob -result "stack_t: parameter multiple: 0 is under the least allowed, 1"

test params-stack_t-multiple-9-over-greatest {} -body {
    plan_with plan_cascode_stack multiple 9
} -returnCodes error -match glob -result "stack_t: parameter multiple: 9 is over the greatest allowed, 8"

foreach multiple {1 8} {
    test params-stack_t-multiple-$multiple-passes {} -body {
        set sequence [dict get [plan_with plan_cascode_stack multiple $multiple] sequence]
        llength [lsearch -all -exact $sequence C]
    } -result [expr {2 * $multiple}]
}

foreach {label value} {abc abc exponent 1e empty {} hex 0x10} {
    test params-stack_t-multiple-not-a-number-$label {} -body {
        plan_with plan_cascode_stack multiple $value
    } -returnCodes error -match glob -result "stack_t: parameter multiple: \"*\" is not a whole number"
}

# Defaults, the fourth element of a spec entry
set defaulted {{count int {1 8} 3} {side enum {left right} right} {length um {0.5 10} 2}}

test params-default-taken {} -body {
    swing::parse_params cell_t $defaulted {}
} -result {count 3 side right length 2}

test params-default-overridden {} -body {
    swing::parse_params cell_t $defaulted {side left count 8 length 0.5}
} -result {count 8 side left length 0.5}

test params-default-beside-required {} -body {
    swing::parse_params cell_t [linsert $defaulted 1 {width um {0.5 10}}] {count 2}
} -returnCodes error -result {cell_t: parameter width is missing}

foreach {label entry message} {
    over      {count int {1 8} 9}          {parameter count: 9 is over the greatest allowed, 8}
    not-whole {count int {1 8} three}      {parameter count: "three" is not a whole number}
    enum      {side enum {left right} up}  {parameter side: "up" is not one of left, right}
    off-grid  {length um {0.5 10} 2.002}   {parameter length: 2.002 um is off the 0.005 um grid}
} {
    test params-default-bad-$label {} -body {
        swing::parse_params cell_t [list $entry] {}
    } -returnCodes error -result "cell_t: $message"
}

# Net name lists
set nets {{nets names {} {}}}

test params-names-empty {} -body {
    list [swing::parse_params cell_t $nets {}] [swing::parse_params cell_t $nets {nets {}}]
} -result {{nets {}} {nets {}}}

test params-names-two {} -body {
    swing::parse_params cell_t $nets {nets {VDD out_2}}
} -result {nets {VDD out_2}}

test params-names-garbled {} -body {
    swing::parse_params cell_t $nets [list nets "A \{B"]
} -returnCodes error -result "cell_t: parameter nets: \"A \{B\" is not a list of net names"

test params-names-digit-first {} -body {
    swing::parse_params cell_t $nets {nets {A 2B}}
} -returnCodes error -result {cell_t: parameter nets: "2B" is not a net name (a letter, then letters, digits or underscores)}

cleanupTests
