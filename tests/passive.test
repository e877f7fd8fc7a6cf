# Plans of the xhigh_po resistor array and the MiM decap

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing

set base {
    plan_resistor_array {segments 2 l 2.03 w 1.41 connect series dummy D}
    plan_mim_decap      {columns 2 rows 2 w 30 l 30}
}
set cells {plan_resistor_array res_t plan_mim_decap decap_t}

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

proc resistor {args} {
    plan plan_resistor_array {*}[dict merge [dict get $::base plan_resistor_array] $args]
}

proc decap {args} {
    plan plan_mim_decap {*}[dict merge [dict get $::base plan_mim_decap] $args]
}

proc boxes_of {plan layer} {
    lmap shape [lsearch -all -inline -index 0 [dict get $plan shapes] $layer] {lrange $shape 1 4}
}

proc elements_named {plan pattern} {
    lsearch -all -inline -index 0 [dict get $plan elements] $pattern
}

proc near {value expected within} {
    expr {abs($value - $expected) <= $within}
}

# Least distance from inner to the edges of an outer box, negative when it sticks out
proc margin {inner outer} {
    lassign $inner a b c d
    lassign $outer x0 y0 x1 y1
    expr {min($a - $x0, $b - $y0, $x1 - $c, $y1 - $d)}
}

# Least, over the inner boxes, of the margin in the outer box that encloses each best
proc least_margin {inners outers} {
    set least {}
    foreach inner $inners {
        set best {}
        foreach outer $outers {
            set m [margin $inner $outer]
            if {$best eq "" || $m > $best} {
                set best $m
            }
        }
        if {$least eq "" || $best < $least} {
            set least $best
        }
    }
    return $least
}

# Resistor bodies from the left, the dummies first and last
proc bodies {plan} {
    lsort -integer -index 0 [boxes_of $plan xres]
}

# Straps of metal 1 between the heads of the resistor's own segments, each as the
# gaps it bridges (gap k lies between segments k and k+1) and its side
proc straps {plan} {
    set bodies [bodies $plan]
    set own [lrange $bodies 1 end-1]
    lassign [lindex $bodies 0] - low - high
    set found {}
    foreach box [boxes_of $plan m1] {
        lassign $box x0 y0 x1 y1
        if {$y1 > $low && $y0 < $high} {
            continue
        }
        set gaps {}
        for {set k 1} {$k < [llength $own]} {incr k} {
            set left [lindex $own [expr {$k - 1}] 2]
            set right [lindex $own $k 0]
            if {$x0 <= $left && $x1 >= $right} {
                lappend gaps $k
            }
        }
        if {[llength $gaps] && $x0 >= [lindex $own 0 0] && $x1 <= [lindex $own end 2]} {
            lappend found [list $gaps [expr {$y0 >= $high ? "top" : "bottom"}]]
        }
    }
    lsort -integer -index {0 0} $found
}

# Segment (1 for the first of the resistor's own) and side under a label's box
proc label_place {plan net} {
    set label [lsearch -inline -index 0 [dict get $plan labels] $net]
    lassign [lrange $label 2 5] x0 y0 x1 y1
    set bodies [bodies $plan]
    lassign [lindex $bodies 0] - low - high
    set segment {}
    set k 0
    foreach body $bodies {
        if {$x0 >= [lindex $body 0] && $x1 <= [lindex $body 2]} {
            set segment $k
        }
        incr k
    }
    set side [expr {$y0 >= $high ? "top" : $y1 <= $low ? "bottom" : "body"}]
    list $segment $side
}

proc lines_of {path} {
    set in [open $path]
    set text [read $in]
    close $in
    split [string trimright $text \n] \n
}

# Margin helpers
test margin-least-side {} -body {
    list [margin {0 0 10 10} {-5 -3 12 20}] [margin {0 0 10 10} {-1 -3 12 20}] [margin {0 0 10 10} {-5 -3 11 20}]
} -result {2 1 1}

test least_margin-least-first {} -body {
    least_margin {{0 0 10 10} {20 1 31 10}} {{-3 -2 34 14}}
} -result 2

test least_margin-least-last {} -body {
    least_margin {{20 1 31 10} {0 0 10 10}} {{-3 -2 34 14}}
} -result 2

test least_margin-best-outer-either-order {} -body {
    list [least_margin {{0 0 10 10}} {{-1 -1 11 11} {-4 -4 14 14}}] \
        [least_margin {{0 0 10 10}} {{-4 -4 14 14} {-1 -1 11 11}}]
} -result {4 4}

# Parameters of both planners
foreach {planner cell} $cells {
    test passive-$cell-base-passes {} -body {
        dict get [plan $planner {*}[dict get $base $planner]] cell
    } -result $cell

    foreach name [dict keys [dict get $base $planner]] {
        if {$planner eq "plan_resistor_array" && $name eq "w"} {
            continue
        }
        test passive-$cell-missing-$name {} -body {
            plan_with $planner $name
        } -returnCodes error -result "$cell: parameter $name is missing"
    }

    test passive-$cell-unknown {} -body {
        plan $planner {*}[dict get $base $planner] width 1
    } -returnCodes error -match glob -result "$cell: unknown parameter width *"

    test passive-$cell-given-twice {} -body {
        plan $planner {*}[dict get $base $planner] l 4
    } -returnCodes error -result "$cell: parameter l is given twice"

    foreach {label value} {abc abc exponent 1e empty {} negative -2} {
        foreach name {w l} {
            if {$planner eq "plan_resistor_array" && $name eq "w"} {
                continue
            }
            test passive-$cell-$name-not-a-number-$label {} -body {
                plan_with $planner $name $value
            } -returnCodes error -result "$cell: parameter $name: \"$value\" is not a number"
        }
    }

    test passive-$cell-l-off-grid {} -body {
        plan_with $planner l 2.032
    } -returnCodes error -result "$cell: parameter l: 2.032 um is off the 0.005 um grid"
}

# Resistor segments
foreach {label value} {word two fraction 1.5 empty {} hex 0x10} {
    test passive-res_t-segments-not-whole-$label {} -body {
        resistor segments $value
    } -returnCodes error -result "res_t: parameter segments: \"$value\" is not a whole number"
}

test passive-res_t-segments-0-under-least {} -body {
    resistor segments 0
} -returnCodes error -result {res_t: parameter segments: 0 is under the least allowed, 1}

test passive-res_t-segments-33-over-greatest {} -body {
    resistor segments 33
} -returnCodes error -result {res_t: parameter segments: 33 is over the greatest allowed, 32}

foreach segments {1 32} {
    test passive-res_t-segments-$segments-passes {} -body {
        llength [elements_named [resistor segments $segments] XR*]
    } -result $segments
}

# Resistor length, its body drawn 0.16 um short of it
test passive-res_t-l-0.495-under-least {} -body {
    resistor l 0.495
} -returnCodes error -result {res_t: parameter l: 0.495 um is under the least allowed of 0.5 um}

test passive-res_t-l-0.5-passes {} -body {
    lsort -unique [lmap body [bodies [resistor l 0.5]] {expr {[lindex $body 3] - [lindex $body 1]}}]
} -result 340

test passive-res_t-l-100.005-over-greatest {} -body {
    resistor l 100.005
} -returnCodes error -result {res_t: parameter l: 100.005 um is over the greatest allowed, 100 um}

test passive-res_t-l-100-passes {} -body {
    lsort -unique [lmap element [dict get [resistor l 100] elements] {lindex $element 3}]
} -result l=100

# Resistor width, one of the kit's
test passive-res_t-w-default {} -body {
    set plan [plan plan_resistor_array segments 2 l 2.03 connect series dummy D]
    list [lsort -unique [lmap element [dict get $plan elements] {lindex $element 2}]] \
        [lsort -unique [lmap body [bodies $plan] {expr {[lindex $body 2] - [lindex $body 0]}}]]
} -result {sky130_fd_pr__res_xhigh_po_1p41 1410}

foreach {label value} {off-list 1.40 word wide} {
    test passive-res_t-w-$label {} -body {
        resistor w $value
    } -returnCodes error -result "res_t: parameter w: \"$value\" is not one of 0.35, 0.69, 1.41, 2.85, 5.73"
}

# Connection and dummy net
test passive-res_t-connect-unknown {} -body {
    resistor connect serial
} -returnCodes error -result {res_t: parameter connect: "serial" is not one of series, parallel}

foreach {label value} {digit 1D dash D-1 empty {}} {
    test passive-res_t-dummy-not-a-name-$label {} -body {
        resistor dummy $value
    } -returnCodes error -match glob -result "res_t: parameter dummy: \"$value\" is not a net name*"
}

foreach end {R0 R1} {
    test passive-res_t-dummy-$end {} -body {
        resistor dummy $end
    } -returnCodes error -match glob -result "res_t: parameter dummy: *$end*"
}

# SPICE net names are read in any case
foreach end {r0 r1} {
    test passive-res_t-dummy-lower-$end {} -body {
        resistor dummy $end
    } -returnCodes error -result "res_t: parameter dummy: the dummies cannot sit on the end $end of the resistor"
}

test passive-res_t-dummy-inner-node {} -body {
    resistor segments 3 dummy N1
} -returnCodes error -result {res_t: parameter dummy: N1 is the name of an inner node of the series chain}

test passive-res_t-dummy-inner-node-lower {} -body {
    resistor segments 3 dummy n2
} -returnCodes error -result {res_t: parameter dummy: n2 is the name of an inner node of the series chain}

test passive-res_t-dummy-n1-in-parallel {} -body {
    dict get [resistor segments 3 connect parallel dummy N1] ports
} -result {R0 R1 B N1}

test passive-res_t-dummy-body-in-lower-case {} -body {
    resistor dummy b
} -returnCodes error -result {res_t: parameter dummy: b differs from the body B only in case}

# Decap grid
foreach name {columns rows} {
    foreach {label value} {word two fraction 1.5 empty {} hex 0x10} {
        test passive-decap_t-$name-not-whole-$label {} -body {
            decap $name $value
        } -returnCodes error -result "decap_t: parameter $name: \"$value\" is not a whole number"
    }

    test passive-decap_t-$name-0-under-least {} -body {
        decap $name 0
    } -returnCodes error -result "decap_t: parameter $name: 0 is under the least allowed, 1"

    test passive-decap_t-$name-17-over-greatest {} -body {
        decap $name 17
    } -returnCodes error -result "decap_t: parameter $name: 17 is over the greatest allowed, 16"

    foreach count {1 16} {
        test passive-decap_t-$name-$count-passes {} -body {
            llength [dict get [decap w 2 l 2 $name $count] elements]
        } -result [expr {2 * $count}]
    }
}

# Decap unit size
foreach name {w l} {
    test passive-decap_t-$name-1.995-under-least {} -body {
        decap $name 1.995
    } -returnCodes error -match glob -result "decap_t: parameter $name: 1.995 um is under the least allowed of 2* um"

    test passive-decap_t-$name-30.005-over-greatest {} -body {
        decap $name 30.005
    } -returnCodes error -match glob -result "decap_t: parameter $name: 30.005 um is over the greatest allowed, 30* um"

    foreach size {2 30} {
        test passive-decap_t-$name-$size-passes {} -body {
            set parameters [lindex [dict get [decap $name $size] elements] 0 3]
            lsearch -inline $parameters $name=*
        } -result $name=$size
    }
}

# Resistance at tt, by hand. One segment of w 1.41 um and l 2.03 um has a body of
# 2000 x (2.03 - 0.0592) / (1.41 - 0.056) = 2000 x 1.9708 / 1.354 = 2911.078 Ohm and
# two heads of 188.2 / (1.354 + 1.41) = 68.090 Ohm, 3047.258 Ohm in all. Two in series
# are 6094.515 Ohm, four 12189.031 Ohm, and four in parallel 761.814 Ohm.
test passive-res_t-nominal-2-series {} -body {
    near [dict get [resistor segments 2] nominal] 6094.515 0.02
} -result 1

test passive-res_t-nominal-4-series {} -body {
    near [dict get [resistor segments 4] nominal] 12189.031 0.02
} -result 1

test passive-res_t-nominal-4-parallel {} -body {
    near [dict get [resistor segments 4 connect parallel] nominal] 761.814 0.02
} -result 1

# At w 0.35 um the narrow term takes a further 0.0672 x 0.34 um, so weff is
# 0.35 - 0.056 - 0.022848 = 0.271152 um: body 2000 x 1.9708 / 0.271152 = 14536.496 Ohm,
# heads 2 x 188.2 / (0.271152 + 1.41) = 223.894 Ohm, 14760.390 Ohm in all.
test passive-res_t-nominal-narrow {} -body {
    near [dict get [resistor segments 1 w 0.35] nominal] 14760.390 0.02
} -result 1

# Capacitance at tt, by hand. One 30 x 30 um unit is 2.0 x 900 + 0.19 x 120 = 1822.8 fF.
test passive-decap_t-nominal-1-unit {} -body {
    near [dict get [decap columns 1 rows 1] nominal] 1.8228e-12 1e-17
} -result 1

test passive-decap_t-nominal-4-units {} -body {
    near [dict get [decap] nominal] 7.2912e-12 1e-17
} -result 1

# The bottom plate of 2 x 2 units at 30 um, with its tab, is 62.12 x 61.12 um:
# 3796.774 um2 x 12.37 aF/um2 = 46.966 fF and 246.48 um x 40.99 aF/um = 10.103 fF.
test passive-decap_t-bottom-substrate {} -body {
    near [dict get [decap] bottom_substrate] 57.069e-15 0.01e-15
} -result 1

# Resistor netlist
test passive-res_t-series-nets {} -body {
    lmap element [elements_named [resistor segments 4] XR*] {lindex $element 1}
} -result {{R0 N1 B} {N1 N2 B} {N2 N3 B} {N3 R1 B}}

test passive-res_t-parallel-nets {} -body {
    lmap element [elements_named [resistor segments 4 connect parallel] XR*] {lindex $element 1}
} -result {{R0 R1 B} {R0 R1 B} {R0 R1 B} {R0 R1 B}}

foreach {dummy connect} {D series B parallel} {
    test passive-res_t-dummies-on-$dummy {} -body {
        lmap element [elements_named [resistor dummy $dummy connect $connect] XD*] {lrange $element 0 1}
    } -result [list [list XD1 [list $dummy $dummy B]] [list XD2 [list $dummy $dummy B]]]
}

test passive-res_t-models {} -body {
    lmap w {1.41 0.35} {
        lsort -unique [lmap element [dict get [resistor w $w] elements] {lindex $element 2}]
    }
} -result {sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_0p35}

test passive-res_t-ports {} -body {
    list [dict get [resistor dummy B] ports] [dict get [resistor dummy D] ports]
} -result {{R0 R1 B} {R0 R1 B D}}

# Resistor geometry
test passive-res_t-body-length {} -body {
    lmap l {2.03 5} {
        lsort -unique [lmap body [bodies [resistor l $l]] {expr {[lindex $body 3] - [lindex $body 1]}}]
    }
} -result {1870 4840}

test passive-res_t-body-count {} -body {
    llength [bodies [resistor segments 4]]
} -result 6

test passive-res_t-series-straps-4 {} -body {
    straps [resistor segments 4]
} -result {{1 top} {2 bottom} {3 top}}

test passive-res_t-series-straps-3 {} -body {
    straps [resistor segments 3 dummy B]
} -result {{1 top} {2 bottom}}

test passive-res_t-series-straps-1 {} -body {
    straps [resistor segments 1]
} -result {}

test passive-res_t-parallel-bars {} -body {
    lsort -index 1 [straps [resistor segments 3 connect parallel]]
} -result {{{1 2} bottom} {{1 2} top}}

test passive-res_t-series-ends-even {} -body {
    set plan [resistor segments 4]
    list [label_place $plan R0] [label_place $plan R1]
} -result {{1 bottom} {4 bottom}}

test passive-res_t-series-ends-odd {} -body {
    set plan [resistor segments 3]
    list [label_place $plan R0] [label_place $plan R1]
} -result {{1 bottom} {3 top}}

# Decap netlist and geometry
test passive-decap_t-ports {} -body {
    dict get [decap] ports
} -result {TOP BOT}

test passive-decap_t-elements {} -body {
    set elements [dict get [decap columns 3 rows 2 w 20 l 10] elements]
    list [llength $elements] [lsort -unique [lmap element $elements {lindex $element 1}]] \
        [lrange [lindex $elements 0] 2 3]
} -result {6 {{TOP BOT}} {sky130_fd_pr__cap_mim_m3_1 {w=20 l=10}}}

test passive-decap_t-layers {} -body {
    set layers [lsort -unique [lmap shape [dict get [decap] shapes] {lindex $shape 0}]]
    set others {}
    foreach layer $layers {
        if {$layer ni {mimcap mimcc m3 m4}} {
            lappend others $layer
        }
    }
    list $others $layers
} -result {{} {m3 m4 mimcap mimcc}}

test passive-decap_t-unit-size {} -body {
    set units [boxes_of [decap columns 3 rows 2 w 20 l 10] mimcap]
    list [llength $units] [lsort -unique [lmap unit $units {
        lassign $unit x0 y0 x1 y1
        list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
    }]]
} -result {6 {{20000 10000}}}

# Gaps between neighbours in a row, then in a column
test passive-decap_t-unit-spacing {} -body {
    set units [boxes_of [decap columns 3 rows 2 w 20 l 10] mimcap]
    set gaps {}
    foreach axis {0 1} {
        set across [expr {1 - $axis}]
        set found {}
        foreach line [lsort -unique [lmap unit $units {lindex $unit $across}]] {
            set row [lsort -integer -index $axis [lsearch -all -inline -index $across $units $line]]
            for {set i 1} {$i < [llength $row]} {incr i} {
                lappend found [expr {[lindex $row $i $axis] - [lindex $row [expr {$i - 1}] [expr {$axis + 2}]]}]
            }
        }
        lappend gaps [lsort -unique $found]
    }
    set gaps
} -result {840 840}

test passive-decap_t-m3-around-capm {} -body {
    set plan [decap columns 3 rows 2 w 20 l 10]
    expr {[least_margin [boxes_of $plan mimcap] [boxes_of $plan m3]] >= 140}
} -result 1

test passive-decap_t-mimcc-inside-capm {} -body {
    set plan [decap columns 3 rows 2 w 20 l 10]
    set units [boxes_of $plan mimcap]
    set cuts [boxes_of $plan mimcc]
    set insets {}
    foreach unit $units {
        foreach cut $cuts {
            lassign $cut a b c d
            lassign $unit x0 y0 x1 y1
            if {$a >= $x0 && $c <= $x1 && $b >= $y0 && $d <= $y1} {
                lappend insets [list [expr {$a - $x0}] [expr {$b - $y0}] [expr {$x1 - $c}] [expr {$y1 - $d}]]
            }
        }
    }
    list [llength $cuts] [llength $insets] [lsort -unique $insets]
} -result {6 6 {{80 80 80 80}}}

# Written netlists
test passive-res_t-spice {} -body {
    set path [file join [temporaryDirectory] passive_res_t.spice]
    swing::write_spice [resistor segments 4] $path
    set lines [lines_of $path]
    file delete $path
    list [string match {\* res_t: *} [lindex $lines 0]] [lrange $lines 2 end]
} -result {1 {{.subckt res_t R0 R1 B D} {XR1 R0 N1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.03} {XR2 N1 N2 B sky130_fd_pr__res_xhigh_po_1p41 l=2.03} {XR3 N2 N3 B sky130_fd_pr__res_xhigh_po_1p41 l=2.03} {XR4 N3 R1 B sky130_fd_pr__res_xhigh_po_1p41 l=2.03} {XD1 D D B sky130_fd_pr__res_xhigh_po_1p41 l=2.03} {XD2 D D B sky130_fd_pr__res_xhigh_po_1p41 l=2.03} {.ends res_t}}}

test passive-decap_t-spice {} -body {
    set path [file join [temporaryDirectory] passive_decap_t.spice]
    swing::write_spice [decap columns 2 rows 1 w 20 l 10] $path
    set lines [lines_of $path]
    file delete $path
    lrange $lines 2 end
} -result {{.subckt decap_t TOP BOT} {XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=10} {XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=10} {.ends decap_t}}

cleanupTests
