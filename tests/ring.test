# Guard rings: the plan in plain Tcl, the parameters, and Magic's full DRC

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]

proc rule {name} {
    swing::rulenm $name
}

proc shapes_on {plan layer} {
    lmap shape [dict get $plan shapes] {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

proc bbox {rects} {
    set x0 {}; set y0 {}; set x1 {}; set y1 {}
    foreach rect $rects {
        lassign $rect a b c d
        lappend x0 $a; lappend y0 $b; lappend x1 $c; lappend y1 $d
    }
    list [tcl::mathfunc::min {*}$x0] [tcl::mathfunc::min {*}$y0] \
        [tcl::mathfunc::max {*}$x1] [tcl::mathfunc::max {*}$y1]
}

# Distances from each side of box a out to the same side of box b, which holds it
proc margins {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    list [expr {$ax0 - $bx0}] [expr {$ay0 - $by0}] [expr {$bx1 - $ax1}] [expr {$by1 - $ay1}]
}

proc least {values} {
    tcl::mathfunc::min {*}$values
}

# The four sides of a ring on one layer: two that run the whole width below and above
# the box, two that run the whole height left and right of it, each corner covered by
# both of the sides that meet there. Returns the side widths.
proc ring_sides {rects box} {
    lassign $box bx0 by0 bx1 by1
    lassign [bbox $rects] x0 y0 x1 y1
    set across {}
    set upright {}
    foreach rect $rects {
        lassign $rect a b c d
        if {$a == $x0 && $c == $x1 && ($d <= $by0 || $b >= $by1)} {
            lappend across $rect
        } elseif {$b == $y0 && $d == $y1 && ($c <= $bx0 || $a >= $bx1)} {
            lappend upright $rect
        } else {
            return "side $rect is neither across nor upright"
        }
    }
    if {[llength $across] != 2 || [llength $upright] != 2} {
        return "[llength $across] sides across and [llength $upright] upright"
    }
    foreach h $across {
        foreach v $upright {
            lassign $h ha hb hc hd
            lassign $v va vb vc vd
            if {min($hc, $vc) - max($ha, $va) <= 0 || min($hd, $vd) - max($hb, $vb) <= 0} {
                return "sides $h and $v do not overlap"
            }
        }
    }
    lsort -unique -integer [concat \
        [lmap h $across {expr {[lindex $h 3] - [lindex $h 1]}}] \
        [lmap v $upright {expr {[lindex $v 2] - [lindex $v 0]}}]]
}

# Contacts of one side, each a cut square inside the side by the tap's enclosure, as
# their offsets along the side, sorted
proc side_contacts {plan layer side} {
    lassign $side x0 y0 x1 y1
    set edge [rule licon.7]
    set along [expr {$x1 - $x0 > $y1 - $y0 ? 0 : 1}]
    set offsets {}
    foreach cut [shapes_on $plan $layer] {
        lassign $cut a b c d
        if {$a >= $x0 + $edge && $c <= $x1 - $edge && $b >= $y0 + $edge && $d <= $y1 - $edge} {
            lappend offsets [expr {$along ? $b - $y0 : $a - $x0}]
        }
    }
    lsort -integer $offsets
}

proc steps {values} {
    set result {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        lappend result [expr {[lindex $values $i] - [lindex $values $i-1]}]
    }
    lsort -unique -integer $result
}

set box {0 0 10000 6000}
set variants {
    ptap     {ptap {}}
    ntap     {ntap {}}
    ntap_in  {ntap {-well_inside 1}}
    dnw      {dnw {}}
}
foreach {name variant} $variants {
    lassign $variant kind options
    set plans($name) [swing::ring_plan $kind $box NET {*}$options]
}
set cut_layers {ptap psc ntap nsc ntap_in nsc dnw nsc}
set tap_layers {ptap psd ntap nsd ntap_in nsd dnw nsd}
set pitch [expr {[rule licon.1] + max([rule licon.2], [rule ct.2])}]
set tapwidth [expr {[rule licon.1] + 2 * [rule licon.7]}]

foreach {name variant} $variants {
    set plan $plans($name)
    set kind [lindex $variant 0]
    set diffusion [dict get $tap_layers $name]
    set cuts [dict get $cut_layers $name]

    # Closed sides
    foreach layer [list $diffusion li m1] {
        test ring-plan-$name-$layer-closed {} -body {
            ring_sides [shapes_on $plan $layer] $box
        } -result $tapwidth
    }

    test ring-plan-$name-layers-stacked {} -body {
        expr {[shapes_on $plan $diffusion] eq [shapes_on $plan li]
            && [shapes_on $plan li] eq [shapes_on $plan m1]}
    } -result 1

    # Contacts
    test ring-plan-$name-contacts-every-side {} -body {
        set found {}
        foreach side [shapes_on $plan $diffusion] {
            set offsets [side_contacts $plan $cuts $side]
            lassign $side x0 y0 x1 y1
            set length [expr {max($x1 - $x0, $y1 - $y0)}]
            set first [lindex $offsets 0]
            set last [expr {$length - [lindex $offsets end] - [rule licon.1]}]
            lappend found [list [expr {[llength $offsets] > 1}] [steps $offsets] $first $last]
        }
        lsort -unique $found
    } -result [list [list 1 $pitch [rule licon.7] [rule licon.7]]]

    test ring-plan-$name-pitch-within-latch-up {} -body {
        expr {$pitch <= min([rule LU.2], [rule LU.3]) && $pitch - [rule licon.1] >= max([rule licon.2], [rule ct.2])}
    } -result 1

    test ring-plan-$name-contacts-each-under-mcon {} -body {
        set taps [lsort [shapes_on $plan $cuts]]
        list [llength $taps] [expr {$taps eq [lsort [shapes_on $plan mcon]]}] \
            [llength [lsort -unique $taps]]
    } -match glob -result [list * 1 [llength [shapes_on $plan $cuts]]]

    # Clearance to the box
    test ring-plan-$name-clearance {} -body {
        lassign [bbox [shapes_on $plan $diffusion]] x0 y0 x1 y1
        set hole [list [expr {$x0 + $tapwidth}] [expr {$y0 + $tapwidth}] \
            [expr {$x1 - $tapwidth}] [expr {$y1 - $tapwidth}]]
        set clear [least [margins $box $hole]]
        list [expr {$clear >= [rule nwell.2a] + [rule difftap.10]}] \
            [expr {$clear >= [rule difftap.3]}] \
            [expr {$clear >= [rule difftap.9] + [rule difftap.10]}] \
            [expr {$clear - [rule nwell.2a] - [rule difftap.10] < $pitch}]
    } -result {1 1 1 1}

    test ring-plan-$name-inner-holds-box {} -body {
        expr {[least [margins $box [dict get $plan inner]]] >= [rule nwell.2a]}
    } -result 1

    test ring-plan-$name-metal-is-metal1-bbox {} -body {
        expr {[dict get $plan metal] eq [bbox [shapes_on $plan m1]]}
    } -result 1

    test ring-plan-$name-outer-is-bbox {} -body {
        expr {[dict get $plan outer] eq [bbox [lmap shape [dict get $plan shapes] {lrange $shape 1 end}]]}
    } -result 1

    # Grid and label
    test ring-plan-$name-on-grid {} -body {
        set off {}
        foreach shape [concat [dict get $plan shapes] [dict get $plan labels]] {
            foreach value [lrange $shape end-3 end] {
                if {$value % [rule grid]} {
                    lappend off $shape
                }
            }
        }
        set off
    } -result {}

    test ring-plan-$name-label-on-metal1 {} -body {
        set labels [dict get $plan labels]
        lassign [lindex $labels 0] net layer
        set rect [lrange [lindex $labels 0] 2 end]
        list [llength $labels] $net $layer [expr {$rect in [shapes_on $plan m1]}]
    } -result {1 NET m1 1}
}

# Wells
test ring-plan-ptap-no-well {} -body {
    list [shapes_on $plans(ptap) nwell] [shapes_on $plans(ptap) dnwell]
} -result {{} {}}

foreach name {ntap dnw} {
    set plan $plans($name)
    set wells [shapes_on $plan nwell]
    test ring-plan-$name-well-closed {} -body {
        set widths [ring_sides $wells $box]
        list [llength $widths] [expr {[least $widths] >= [rule nwell.1]}]
    } -result {1 1}

    test ring-plan-$name-well-holds-tap {} -body {
        set tap [bbox [shapes_on $plan nsd]]
        lassign $tap x0 y0 x1 y1
        set taphole [list [expr {$x0 + $tapwidth}] [expr {$y0 + $tapwidth}] \
            [expr {$x1 - $tapwidth}] [expr {$y1 - $tapwidth}]]
        list [expr {[least [margins $tap [bbox $wells]]] >= [rule difftap.10]}] \
            [least [margins [dict get $plan inner] $taphole]]
    } -result [list 1 [rule difftap.10]]
}

test ring-plan-ntap-well-inside {} -body {
    set plan $plans(ntap_in)
    list [shapes_on $plan nwell] [expr {[dict get $plan inner] eq [dict get $plans(ntap) inner]}]
} -result [list [list [dict get $plans(ntap_in) outer]] 1]

test ring-plan-ntap-no-deep-well {} -body {
    list [shapes_on $plans(ntap) dnwell] [shapes_on $plans(ntap_in) dnwell]
} -result {{} {}}

# Deep n-well: one rectangle under the whole inside, its edge inside the n-well band by
# nwell.5 from the outside and nwell.6 from the hole
set deep [shapes_on $plans(dnw) dnwell]
test ring-plan-dnw-one-deep-well {} -body {
    llength $deep
} -result 1

test ring-plan-dnw-well-outside-deep {} -body {
    margins [lindex $deep 0] [bbox [shapes_on $plans(dnw) nwell]]
} -result [lrepeat 4 [rule nwell.5]]

test ring-plan-dnw-deep-outside-hole {} -body {
    margins [dict get $plans(dnw) inner] [lindex $deep 0]
} -result [lrepeat 4 [rule nwell.6]]

test ring-plan-dnw-deep-width {} -body {
    lassign [lindex $deep 0] x0 y0 x1 y1
    expr {min($x1 - $x0, $y1 - $y0) >= [rule dnwell.2]}
} -result 1

test ring-plan-dnw-tap-as-ntap {} -body {
    expr {[shapes_on $plans(dnw) nsd] eq [shapes_on $plans(ntap) nsd]}
} -result 1

# Boxes of other sizes, off the contact pitch
foreach {label size} {small {0 0 1000 1000} odd {-2345 115 3005 7120} large {0 0 500000 300000}} {
    foreach kind {ptap ntap dnw} {
        set plan [swing::ring_plan $kind $size NET]
        set diffusion [expr {$kind eq "ptap" ? "psd" : "nsd"}]
        set cuts [expr {$kind eq "ptap" ? "psc" : "nsc"}]
        test ring-plan-$kind-$label-box {} -body {
            set steps {}
            foreach side [shapes_on $plan $diffusion] {
                lappend steps {*}[steps [side_contacts $plan $cuts $side]]
            }
            set off 0
            foreach shape [dict get $plan shapes] {
                foreach value [lrange $shape 1 end] {
                    if {$value % [rule grid]} { incr off }
                }
            }
            set clear [least [margins $size [dict get $plan inner]]]
            list [ring_sides [shapes_on $plan $diffusion] $size] [lsort -unique $steps] $off \
                [expr {$clear >= [rule nwell.2a]}]
        } -result [list $tapwidth $pitch 0 1]
    }
}

# Faults in the call
test ring-plan-unknown-kind {} -body {
    swing::ring_plan pwell $box NET
} -returnCodes error -result {swing: no guard ring of kind pwell (ptap, ntap or dnw)}

test ring-plan-well-inside-ptap {} -body {
    swing::ring_plan ptap $box NET -well_inside 1
} -returnCodes error -result {swing: -well_inside is for an ntap ring, not ptap}

test ring-plan-well-inside-dnw {} -body {
    swing::ring_plan dnw $box NET -well_inside 1
} -returnCodes error -result {swing: -well_inside is for an ntap ring, not dnw}

test ring-plan-well-inside-garbled {} -body {
    swing::ring_plan ntap $box NET -well_inside yes
} -returnCodes error -result {swing: ring option -well_inside: "yes" is not 0 or 1}

test ring-plan-unknown-option {} -body {
    swing::ring_plan ntap $box NET -well 1
} -returnCodes error -result {swing: unknown ring option -well (known: -well_inside)}

test ring-plan-box-off-grid {} -body {
    swing::ring_plan ptap {0 0 10002 6000} NET
} -returnCodes error -result {swing: ring box "0 0 10002 6000" is not in whole nm on the 5 nm grid}

test ring-plan-box-empty {} -body {
    swing::ring_plan ptap {0 0 0 6000} NET
} -returnCodes error -result {swing: ring box "0 0 0 6000" is empty}

test ring-plan-box-short {} -body {
    swing::ring_plan ptap {0 0 10000} NET
} -returnCodes error -result {swing: ring box "0 0 10000" is not {x0 y0 x1 y1}}

# Parameters of the cell
set base {kind ptap net VSS width 10 height 6}

proc ring_with {name args} {
    set parameters $::base
    if {[llength $args]} {
        dict set parameters $name [lindex $args 0]
    } else {
        dict unset parameters $name
    }
    swing::plan_guard_ring ring_t {*}$parameters
}

test ring-params-base-passes {} -body {
    set plan [swing::plan_guard_ring ring_t {*}$base]
    list [dict get $plan cell] [dict get $plan ports] [dict get $plan devices] [dict get $plan generator]
} -result {ring_t VSS {} swing::guard_ring}

test ring-params-box-at-origin {} -body {
    dict get [swing::plan_guard_ring ring_t {*}$base] box
} -result {0 0 10000 6000}

foreach name {kind net width height} {
    test ring-params-missing-$name {} -body {
        ring_with $name
    } -returnCodes error -result "ring_t: parameter $name is missing"
}

test ring-params-unknown {} -body {
    swing::plan_guard_ring ring_t {*}$base type n
} -returnCodes error -match glob -result {ring_t: unknown parameter type *}

test ring-params-given-twice {} -body {
    swing::plan_guard_ring ring_t {*}$base net VDD
} -returnCodes error -result {ring_t: parameter net is given twice}

foreach kind {pwell PTAP {}} {
    test ring-params-kind-[string length $kind]-$kind-unknown {} -body {
        ring_with kind $kind
    } -returnCodes error -result "ring_t: parameter kind: \"$kind\" is not one of ptap, ntap, dnw"
}

foreach {label net} {digit 1VSS dash V-SS space {V SS} empty {} underscore _VSS newline "VSS\n"} {
    test ring-params-net-$label-garbled {} -body {
        ring_with net $net
    } -returnCodes error -result "ring_t: parameter net: \"$net\" is not a net name (a letter, then letters, digits or underscores)"
}

test ring-params-net-passes {} -body {
    dict get [ring_with net vdd_1A] ports
} -result vdd_1A

foreach name {width height} {
    test ring-params-$name-0.995-under-least {} -body {
        ring_with $name 0.995
    } -returnCodes error -result "ring_t: parameter $name: 0.995 um is under the least allowed of 1 um"

    test ring-params-$name-500.005-over-greatest {} -body {
        ring_with $name 500.005
    } -returnCodes error -result "ring_t: parameter $name: 500.005 um is over the greatest allowed, 500 um"

    foreach value {1 500} {
        test ring-params-$name-$value-passes {} -body {
            set index [expr {$name eq "width" ? 2 : 3}]
            lindex [dict get [ring_with $name $value] box] $index
        } -result [expr {$value * 1000}]
    }

    foreach {label value} {abc abc exponent 1e empty {} hex 0x10 negative -5} {
        test ring-params-$name-not-a-number-$label {} -body {
            ring_with $name $value
        } -returnCodes error -result "ring_t: parameter $name: \"$value\" is not a number"
    }

    test ring-params-$name-off-grid {} -body {
        ring_with $name 10.002
    } -returnCodes error -result "ring_t: parameter $name: 10.002 um is off the 0.005 um grid"
}

# Magic: each ring alone, and each around the rows it is meant for, in full DRC.
# The last two cases are drawn wrong on purpose, to show that the check can fail:
# the ring 0.5 um closer to a pfet row than planned (n-well spacing), and the deep
# n-well 10 nm short of its planned edge (n-well overlap of deep n-well).
set session_script {package require swing
swing::output @DIR@ @DIR@

proc drc_count {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "drc $cell [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "why $cell $why"
    }
}

# A smallest pair with a ring around it, as one cell
proc around {cell type kind {shrink 0} {deep 0} args} {
    set l [expr {$type eq "n" ? 0.15 : 0.35}]
    set pair [swing::plan_pair ${cell}_pair type $type fingers 2 finger_w 0.42 l $l pattern ABBA]
    lassign [dict get $pair bbox] x0 y0 x1 y1
    set box [list [expr {$x0 + $shrink}] [expr {$y0 + $shrink}] [expr {$x1 - $shrink}] [expr {$y1 - $shrink}]]
    set ring [swing::ring_plan $kind $box RING {*}$args]
    set shapes [lmap shape [dict get $ring shapes] {
        lassign $shape layer a b c d
        if {$layer eq "dnwell"} {
            list $layer [expr {$a + $deep}] [expr {$b + $deep}] [expr {$c - $deep}] [expr {$d - $deep}]
        } else {
            set shape
        }
    }]
    dict set pair cell $cell
    dict set pair shapes [concat [dict get $pair shapes] $shapes]
    dict set pair labels [concat [dict get $pair labels] [dict get $ring labels]]
    dict set pair ports [concat [dict get $pair ports] RING]
    swing::build $pair
    drc_count $cell
}

foreach {cell kind net} {ring_p ptap VSS ring_n ntap VDD ring_n_dnw dnw VDD} {
    swing::guard_ring $cell kind $kind net $net width 10 height 6
    drc_count $cell
}
around ptap_n n ptap
around ptap_p p ptap
around ntap_n n ntap
around ntap_p p ntap
around ntap_in_p p ntap 0 0 -well_inside 1
around dnw_n n dnw
around dnw_p p dnw
around close_p p ntap 500
around short_dnw n dnw 0 10
puts "session done"
exit 0
}

set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [fileutil::maketempdir -prefix swing_ring]

proc session {} {
    global root magicrc scratch env session_script output
    if {[info exists output]} {
        return $output
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    fileutil::writeFile [file join $scratch session.tcl] \
        [string map [list @DIR@ [list $scratch]] $session_script]
    set env(TCLLIBPATH) [list $root]
    set here [pwd]
    cd $scratch
    catch {
        exec timeout 120 magic -dnull -noconsole -rcfile $magicrc session.tcl << {} 2>@1
    } output
    cd $here
    return $output
}

proc drc_total {cell} {
    set totals [regexp -all -inline -line "^drc $cell (\\d+)\$" [session]]
    if {[llength $totals] != 2} {
        return "no count for $cell"
    }
    lindex $totals 1
}

proc drc_reasons {cell} {
    lsort -unique [lmap {line why} [regexp -all -inline -line "^why $cell (.*)\$" [session]] {set why}]
}

test ring-magic-session-ends {} -body {
    regexp -line {^session done$} [session]
} -result 1

foreach {cell kind} {ring_p ptap ring_n ntap ring_n_dnw dnw} {
    test ring-magic-$cell-drawn {} -body {
        session
        list [file exists [file join $scratch $cell.mag]] [file exists [file join $scratch $cell.spice]]
    } -result {1 1}

    test ring-magic-$cell-drc-clean {} -body {
        drc_total $cell
    } -result 0

    test ring-magic-$cell-port-on-metal1 {} -body {
        session
        regexp -all -inline -line {^[fr]label .*$|^port .*$} [fileutil::cat [file join $scratch $cell.mag]]
    } -match glob -result {{?label metal1 * V*} {port 1 *}}
}

foreach cell {ptap_n ptap_p ntap_n ntap_p ntap_in_p dnw_n dnw_p} {
    test ring-magic-around-$cell-drc-clean {} -body {
        drc_total $cell
    } -result 0
}

test ring-magic-too-close-fails {} -body {
    list [expr {[drc_total close_p] > 0}] [drc_reasons close_p]
} -match glob -result {1 {*nwell.2a*}}

test ring-magic-deep-well-short-fails {} -body {
    list [expr {[drc_total short_dnw] > 0}] [drc_reasons short_dnw]
} -match glob -result {1 {*Deep N-well*}}

file delete -force $scratch
cleanupTests
