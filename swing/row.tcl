# Geometry of one finger row, planned in whole nanometres before anything is drawn.
#
# The fingers stand side by side on one diffusion, with shared sources and drains.
# Every source or drain region carries a local-interconnect strap that runs straight
# up or down to a horizontal metal 1 bus of its net, so li and metal 1 form a crossbar
# and no net crosses another on one layer. The gates of a device are joined by a poly
# bar above or below the diffusion, contacted over every finger to a metal 1 bus on
# the bar. End dummies carry their gate to the neighbouring rail strap through li.
# The body tap is one contacted stripe below the bottom buses, with its own bus.

# Plan a row. The spec dict holds:
#   cell type l w          name, n or p, gate length and finger width in um
#   sequence regions       finger devices (DUM for a dummy, | for a diffusion break)
#                          and region nets, two of them at each break
#   gates                  device -> {net side}, side bottom or top (not for dummies)
#   bottom top             region nets on the buses below and above, from the row out
#   body rail ports        body net, the dummies' rail net, port order
# and may hold, for rows that are stacked into an array:
#   risers                 1: every gate gets its own pad and an li riser to its net's
#                          bus, named in bottom or top, so that any number of gate
#                          nets can share a side
#   fullbus                1: every bus runs the whole row, to meet vertical trunks
#   well                   0: a p row draws no n-well, because the array draws one
#   latchup               0: the row's own tap is not the only one near it, so the
#                          cell that holds the row checks the latch-up distance
# The result adds shapes {layer x0 y0 x1 y1}, labels {net layer x0 y0 x1 y1},
# fingers {device left right} (the region nets on each side) and the bounding box,
# all in nm.
proc swing::plan_row {spec} {
    set risers 0
    set fullbus 0
    set well 1
    set latchup 1
    dict with spec {}
    set L [nm $l]
    set W [nm $w]

    set cut [rulenm licon.1]
    set gatespace [rulenm licon.11]
    set endcap [rulenm poly.8]
    set lienc [rulenm li.5]
    set polyenc [rulenm licon.8a]
    set polyside [rulenm licon.8]
    set lispace [rulenm li.3]
    set m1space [rulenm m1.2]
    set m1enc [rulenm m1.5]

    # Region widths. Inner regions also leave room for the gate pads, which sit over
    # the fingers between straps (li spacing on both sides), and stay on the 10 nm
    # step so that their straps centre on the grid.
    set inner [expr {max(2 * $gatespace + $cut, 2 * ($lispace + $cut) - $L)}]
    set step [expr {2 * [rulenm grid]}]
    set inner [expr {$cut + (($inner - $cut + $step - 1) / $step) * $step}]
    set outer [expr {[rulenm licon.5c] + $cut + $gatespace}]
    # A region at a diffusion break keeps its strap as far from the gate as an inner
    # region does, since the finger beside it may carry a gate pad
    set edge [expr {max($gatespace, ($inner - $cut) / 2)}]
    set broken [expr {$edge + $cut + [rulenm licon.5c]}]

    # A "|" in the sequence is a diffusion break. The regions on either side of it
    # end one diffusion and start the next, difftap.3 apart, and each region has its
    # own net in regions.
    set breaks {}
    set plain {}
    foreach item $sequence {
        if {$item eq "|"} {
            if {![llength $plain] || [lindex $breaks end] == [llength $plain]} {
                error "$cell: a diffusion break must stand between two fingers"
            }
            lappend breaks [llength $plain]
        } else {
            lappend plain $item
        }
    }
    set sequence $plain
    set count [llength $sequence]
    if {[llength $breaks] && [lindex $breaks end] == $count} {
        error "$cell: a diffusion break must stand between two fingers"
    }
    if {[llength $regions] != $count + 1 + [llength $breaks]} {
        error "$cell: [llength $regions] regions for $count fingers and [llength $breaks] diffusion breaks"
    }

    # Finger and region positions along x. Each region is the first or the last of
    # the row, one before or after a break, or an inner one between two fingers.
    set x 0
    set regionx {}
    set kinds {}
    set gatex {}
    set lefts {}
    set diffx {}
    set start 0
    for {set i 0} {$i <= $count} {incr i} {
        if {$i in $breaks} {
            lappend regionx [list $x [expr {$x + $broken}]]
            lappend kinds before
            set x [expr {$x + $broken}]
            lappend diffx [list $start $x]
            set x [expr {$x + [rulenm difftap.3]}]
            set start $x
            lappend regionx [list $x [expr {$x + $broken}]]
            lappend kinds after
            set x [expr {$x + $broken}]
        } else {
            set width [expr {($i == 0 || $i == $count) ? $outer : $inner}]
            lappend regionx [list $x [expr {$x + $width}]]
            lappend kinds [expr {$i == 0 ? "first" : ($i == $count ? "last" : "inner")}]
            set x [expr {$x + $width}]
        }
        if {$i < $count} {
            lappend lefts [expr {[llength $regionx] - 1}]
            lappend gatex [list $x [expr {$x + $L}]]
            set x [expr {$x + $L}]
        }
    }
    set length $x
    lappend diffx [list $start $x]

    # Contact strips, one cut wide, inside each region
    set contacts {}
    foreach span $regionx kind $kinds {
        lassign $span x0 x1
        if {$kind eq "first"} {
            set c0 [expr {$x1 - $gatespace - $cut}]
        } elseif {$kind eq "last"} {
            set c0 [expr {$x0 + $gatespace}]
        } elseif {$kind eq "after"} {
            set c0 [expr {$x1 - $edge - $cut}]
        } elseif {$kind eq "before"} {
            set c0 [expr {$x0 + $edge}]
        } else {
            set c0 [expr {$x0 + ($x1 - $x0 - $cut) / 2}]
        }
        lappend contacts [list $c0 [expr {$c0 + $cut}]]
    }
    set cy0 [rulenm licon.5c]
    set cy1 [expr {$W - $cy0}]

    # Vertical plan: bars, then buses outward on each side, then the tap
    set barheight [expr {$cut + 2 * $polyenc}]
    set bargap [expr {$endcap + [rulenm poly.2]}]
    set busheight [expr {$cut + 2 * $m1enc}]
    set pitch [expr {$busheight + $m1space}]
    set bottombar [expr {-$bargap - $barheight / 2}]
    set topbar [expr {$W + $bargap + $barheight / 2}]
    set busy [dict create]
    set k 1
    foreach net $bottom {
        dict set busy $net [expr {$bottombar - $k * $pitch}]
        incr k
    }
    set k 1
    foreach net $top {
        dict set busy $net [expr {$topbar + $k * $pitch}]
        incr k
    }

    set diff [device $type diff]
    set diffc [device $type diffc]
    set shapes {}
    set labels {}
    foreach span $diffx {
        lappend shapes [list $diff [lindex $span 0] 0 [lindex $span 1] $W]
    }

    # Source and drain straps
    set stripes [dict create]
    foreach net $regions span $contacts {
        lassign $span c0 c1
        if {![dict exists $busy $net]} {
            error "$cell: region net $net has no bus"
        }
        set y [dict get $busy $net]
        if {$net in $bottom} {
            lappend shapes [list li $c0 [expr {$y - $cut / 2}] $c1 [expr {$cy1 + $lienc}]]
        } else {
            lappend shapes [list li $c0 [expr {$cy0 - $lienc}] $c1 [expr {$y + $cut / 2}]]
        }
        lappend shapes [list $diffc $c0 $cy0 $c1 $cy1]
        lappend shapes [list mcon $c0 [expr {$y - $cut / 2}] $c1 [expr {$y + $cut / 2}]]
        dict lappend stripes $net [list $c0 $c1]
    }

    # Fingers, bars and gate pads
    set fingers {}
    set barx [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set device [lindex $sequence $i]
        lassign [lindex $gatex $i] g0 g1
        set p0 [expr {$g0 + (($g1 - $g0 - $cut) / 2 / 5) * 5}]
        set p1 [expr {$p0 + $cut}]
        set here [lindex $lefts $i]
        set left [lindex $regions $here]
        set right [lindex $regions [expr {$here + 1}]]
        lappend fingers [list $device $left $right]

        if {$device eq "DUM"} {
            set side bottom
        } else {
            set side [lindex [dict get $gates $device] 1]
        }
        set yc [expr {$side eq "bottom" ? $bottombar : $topbar}]
        if {$side eq "bottom"} {
            lappend shapes [list poly $g0 [expr {$yc - $barheight / 2}] $g1 [expr {$W + $endcap}]]
        } else {
            lappend shapes [list poly $g0 [expr {-$endcap}] $g1 [expr {$yc + $barheight / 2}]]
        }
        set pad0 [expr {min($g0, $p0 - $polyside)}]
        set pad1 [expr {max($g1, $p1 + $polyside)}]
        lappend shapes [list pc $p0 [expr {$yc - $cut / 2}] $p1 [expr {$yc + $cut / 2}]]
        lappend shapes [list li $p0 [expr {$yc - $cut / 2 - $lienc}] $p1 [expr {$yc + $cut / 2 + $lienc}]]

        if {$device eq "DUM"} {
            # Own pad, and li over to the rail strap on the outer side. The link is as
            # tall as the pad, because at short L a narrower one leaves a notch between
            # strap and pad under the li spacing.
            lappend shapes [list poly $pad0 [expr {$yc - $barheight / 2}] $pad1 [expr {$yc + $barheight / 2}]]
            set outer_region [expr {$i < $count / 2 ? $here : $here + 1}]
            if {[lindex $regions $outer_region] ne $rail || $rail ni $bottom} {
                error "$cell: dummy at finger $i does not sit beside its rail $rail on a bottom bus"
            }
            lassign [lindex $contacts $outer_region] c0 c1
            lappend shapes [list li [expr {min($c0, $p0)}] [expr {$yc - $cut / 2 - $lienc}] \
                [expr {max($c1, $p1)}] [expr {$yc + $cut / 2 + $lienc}]]
        } elseif {$risers} {
            set net [lindex [dict get $gates $device] 0]
            if {![dict exists $busy $net]} {
                error "$cell: gate net $net has no bus"
            }
            set y [dict get $busy $net]
            lappend shapes [list poly $pad0 [expr {$yc - $barheight / 2}] $pad1 [expr {$yc + $barheight / 2}]]
            if {$side eq "bottom"} {
                lappend shapes [list li $p0 [expr {$y - $cut / 2}] $p1 [expr {$yc + $cut / 2 + $lienc}]]
            } else {
                lappend shapes [list li $p0 [expr {$yc - $cut / 2 - $lienc}] $p1 [expr {$y + $cut / 2}]]
            }
            lappend shapes [list mcon $p0 [expr {$y - $cut / 2}] $p1 [expr {$y + $cut / 2}]]
            dict lappend stripes $net [list $p0 $p1]
        } else {
            set net [lindex [dict get $gates $device] 0]
            dict lappend barx $net [list $side $pad0 $pad1 $p0 $p1 $yc]
        }
    }

    foreach net [dict keys $barx] {
        set x0 {}
        set x1 {}
        set m0 {}
        set m1 {}
        foreach pad [dict get $barx $net] {
            lassign $pad side pad0 pad1 p0 p1 yc
            lappend x0 $pad0
            lappend x1 $pad1
            lappend m0 $p0
            lappend m1 $p1
            lappend shapes [list mcon $p0 [expr {$yc - $cut / 2}] $p1 [expr {$yc + $cut / 2}]]
        }
        set x0 [tcl::mathfunc::min {*}$x0]
        set x1 [tcl::mathfunc::max {*}$x1]
        set bus0 [expr {[tcl::mathfunc::min {*}$m0] - $m1enc}]
        set bus1 [expr {[tcl::mathfunc::max {*}$m1] + $m1enc}]
        lappend shapes [list poly $x0 [expr {$yc - $barheight / 2}] $x1 [expr {$yc + $barheight / 2}]]
        set bus [list m1 $bus0 [expr {$yc - $busheight / 2}] $bus1 [expr {$yc + $busheight / 2}]]
        lappend shapes $bus
        lappend labels [list $net {*}$bus]
    }

    # Region and riser buses
    dict for {net spans} $stripes {
        set c0 [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 0}]]
        set c1 [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 1}]]
        set y [dict get $busy $net]
        set b0 [expr {$c0 - $m1enc}]
        set b1 [expr {$c1 + $m1enc}]
        if {$fullbus} {
            set b0 [expr {min($b0, 0)}]
            set b1 [expr {max($b1, $length)}]
        }
        set bus [list m1 $b0 [expr {$y - $busheight / 2}] $b1 [expr {$y + $busheight / 2}]]
        lappend shapes $bus
        lappend labels [list $net {*}$bus]
    }

    # Body tap below everything on the bottom side, clear of its li and metal 1
    set lilow 0
    set m1low 0
    foreach shape $shapes {
        lassign $shape layer x0 y0
        if {$layer eq "li"} { set lilow [expr {min($lilow, $y0)}] }
        if {$layer eq "m1"} { set m1low [expr {min($m1low, $y0)}] }
    }
    set tapli [expr {$cut / 2 + $lienc}]
    set tapy [expr {min($lilow - $lispace - $tapli, $m1low - $m1space - $busheight / 2)}]
    set tapy [expr {-(((-$tapy) + 4) / 5) * 5}]
    set taphalf [expr {$cut / 2 + [rulenm licon.7]}]
    lappend shapes [list [device $type tap] 0 [expr {$tapy - $taphalf}] $length [expr {$tapy + $taphalf}]]
    lappend shapes [list li 0 [expr {$tapy - $tapli}] $length [expr {$tapy + $tapli}]]
    set bus [list m1 0 [expr {$tapy - $busheight / 2}] $length [expr {$tapy + $busheight / 2}]]
    lappend shapes $bus
    lappend labels [list $body {*}$bus]
    set tapc [device $type tapc]
    set edge [rulenm licon.7]
    set tappitch [expr {2 * ($cut + [rulenm ct.2])}]
    for {set x $edge} {$x + $cut + $edge <= $length} {incr x $tappitch} {
        lappend shapes [list $tapc $x [expr {$tapy - $cut / 2}] [expr {$x + $cut}] [expr {$tapy + $cut / 2}]]
        lappend shapes [list mcon $x [expr {$tapy - $cut / 2}] [expr {$x + $cut}] [expr {$tapy + $cut / 2}]]
    }

    # The whole p row and its tap sit in one n-well
    if {$type eq "p" && $well} {
        set well [rulenm difftap.8]
        lappend shapes [list nwell -$well [expr {$tapy - $taphalf - $well}] \
            [expr {$length + $well}] [expr {$W + $well}]]
    }

    # Latch-up: the diffusion edge farthest from the tap stripe
    set reach [expr {$W - ($tapy + $taphalf)}]
    if {$latchup && $reach > [rulenm LU.2]} {
        error "$cell: diffusion reaches [expr {$reach / 1000.0}] um from its tap, over the [rule LU.2] um latch-up distance"
    }

    dict set spec shapes $shapes
    dict set spec labels $labels
    dict set spec fingers $fingers
    dict set spec gatex $gatex
    dict set spec bbox [bbox_of $shapes]
    dict set spec tapy $tapy
    return $spec
}

# Bounding box of rectangles {x0 y0 x1 y1}, and of shapes {layer x0 y0 x1 y1}
proc swing::rects_bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc swing::bbox_of {shapes} {
    return [rects_bbox [lmap shape $shapes {lrange $shape 1 4}]]
}

# Box of the GDS that Magic writes from the shapes. Magic adds the n+ and p+ implants
# around diffusion and tap, and the resistor implant around an xhigh_po body and its
# heads, grown to at least rpm.1a across. The resistor's share is taken shape by shape
# from each one's shorter side, which never gives less than Magic draws.
proc swing::footprint {shapes} {
    if {![llength $shapes]} {
        error "swing: a footprint of no shapes"
    }
    set implant [dict create ndiff nsd.5a nsd nsd.5a pdiff psd.5a psd psd.5a]
    set rects {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        set rect [list $x0 $y0 $x1 $y1]
        if {[dict exists $implant $layer]} {
            set rect [grow $rect [rulenm [dict get $implant $layer]]]
        } elseif {$layer in {xres xpc}} {
            set rect [grow $rect [rpm_grow $rect]]
        }
        lappend rects $rect
    }
    return [rects_bbox $rects]
}
