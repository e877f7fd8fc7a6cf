# Single devices: a plain row of one transistor, and a MOS decap. Both are finger rows
# of the primitive core. The decap stacks rows of long fingers inside a ring on its
# rail, and checks the latch-up distance against every tap of the cell, because its
# fingers are too wide for the row's own tap stripe alone.

# Gate capacitance per area of the thin oxide at tt, in F/um2, from the electrical
# oxide thickness of the kit's nfet_01v8 and pfet_01v8 models
proc swing::cox {type} {
    set eps0 8.854e-18
    set tox [dict get {n 4.148e-3 p 4.23e-3} $type]
    return [expr {3.9 * $eps0 / $tox}]
}

# Rings that each device type may stand in, as in the mirror array
proc swing::check_ring {cell type ring} {
    set rings [dict create n {none ptap dnw} p {none ntap}]
    if {$ring ni [dict get $rings $type]} {
        set device [dict get {n "an nfet row" p "a pfet row"} $type]
        error "$cell: parameter ring: $device takes [join [dict get $rings $type] {, }], not $ring"
    }
}

# One device D G S with its fingers on one diffusion and an end dummy at each end.
# With an odd number of fingers one end of the row is a drain, so the dummy there
# sits between the drain and the rail, held off by its gate on S.
proc swing::plan_device_row {cell args} {
    set p [parse_params $cell {
        {type     enum {n p}}
        {fingers  int  {1 64}}
        {finger_w um   {wmin 10}}
        {l        um   {lmin 20}}
        {ring     enum {none ptap ntap dnw}}
    } $args]
    dict with p {}
    check_ring $cell $type $ring

    set terminals {M {D S}}
    set sequence [lrepeat $fingers M]
    set regions [region_nets $sequence $terminals]
    lassign [add_dummies $sequence $regions S 1] sequence regions
    set model [device $type model]
    set plan [plan_row [dict create \
        cell $cell type $type l $l w $finger_w \
        sequence $sequence regions $regions terminals $terminals \
        gates {M {G bottom}} bottom {S} top {D} \
        body B rail S ports {D G S B}]]

    set ringabout "no guard ring"
    if {$ring ne "none"} {
        set options {}
        set ringnet B
        if {$ring eq "ntap"} {
            set options {-well_inside 1}
        }
        if {$ring eq "dnw"} {
            set ringnet NW
            dict lappend plan ports NW
        }
        set guard [ring_plan $ring [dict get $plan bbox] $ringnet {*}$options]
        set shapes [dict get $plan shapes]
        lappend shapes {*}[dict get $guard shapes]
        if {$ringnet eq "B"} {
            set taps {}
            foreach label [dict get $plan labels] {
                if {[lindex $label 0] eq "B"} {
                    lappend taps [lrange $label 2 5]
                }
            }
            lappend shapes {*}[ring_ties $guard $taps]
        }
        dict set plan shapes $shapes
        dict set plan labels [concat [dict get $plan labels] [dict get $guard labels]]
        dict set plan bbox [bbox_of $shapes]
        set ringabout [dict get {ptap "a p-tap ring" ntap "an n-well ring" dnw "an n-well ring over deep n-well"} $ring]
    }

    dict set plan ring $ring
    dict set plan about "$model, $fingers [expr {$fingers == 1 ? "finger" : "fingers"}] of $finger_w um at L $l um, an end dummy at each end, $ringabout"
    dict set plan generator "swing::device_row"
    return $plan
}

proc swing::device_row {cell args} {
    return [build [plan_device_row $cell {*}$args]]
}

# Farthest distance in nm from any point of the diffusion rectangles to a tap, across
# y alone. Only taps that span a rectangle's whole width count, which the tap
# stripes of the rows and the top and bottom of a ring do.
proc swing::latchup_reach {diffusions taps} {
    set worst 0
    foreach rect $diffusions {
        lassign $rect x0 y0 x1 y1
        set below ""
        set above ""
        foreach tap $taps {
            lassign $tap a b c d
            if {$a > $x0 || $c < $x1} {
                continue
            }
            if {$d <= $y0} {
                set gap [expr {$y0 - $d}]
                if {$below eq "" || $gap < $below} { set below $gap }
            } elseif {$b >= $y1} {
                set gap [expr {$b - $y1}]
                if {$above eq "" || $gap < $above} { set above $gap }
            } else {
                error "swing: a tap overlaps the diffusion at $rect"
            }
        }
        set height [expr {$y1 - $y0}]
        if {$below eq "" && $above eq ""} {
            error "swing: no tap spans the diffusion at $rect"
        } elseif {$above eq ""} {
            set reach [expr {$height + $below}]
        } elseif {$below eq ""} {
            set reach [expr {$height + $above}]
        } else {
            # the point where both taps are equally far, held inside the rectangle
            set y [expr {max(0.0, min(double($height), ($height + $above - $below) / 2.0))}]
            set reach [expr {min($y + $below, $height - $y + $above)}]
        }
        set worst [expr {max($worst, $reach)}]
    }
    return $worst
}

# An nfet with its gate on G and drain, source and body on VSS, or a pfet with its
# gate on G and the rest on VDD: rows of long fingers, one row above the other, in a
# ring on the rail. No dummies, because nothing is matched to the decap.
proc swing::plan_mos_decap {cell args} {
    set p [parse_params $cell {
        {type     enum {n p}}
        {fingers  int  {1 64}}
        {finger_w um   {wmin 26.5}}
        {l        um   {lmin 20}}
        {rows     int  {1 8}}
    } $args]
    dict with p {}
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set ring [expr {$type eq "n" ? "ptap" : "ntap"}]

    set terminals [dict create C [list $rail $rail]]
    set row [plan_row [dict create \
        cell $cell type $type l $l w $finger_w \
        sequence [lrepeat $fingers C] regions [lrepeat [expr {$fingers + 1}] $rail] \
        terminals $terminals gates {C {G top}} bottom [list $rail] top {} \
        body $rail rail $rail fullbus 1 well 0 latchup 0]]

    # Rows li spacing apart
    lassign [dict get $row bbox] x0 y0 x1 y1
    set pitch [expr {$y1 - $y0 + [rulenm li.3]}]
    set shapes {}
    set buses [dict create]
    for {set k 0} {$k < $rows} {incr k} {
        set dy [expr {$k * $pitch - $y0}]
        lappend shapes {*}[move_shapes [dict get $row shapes] $dy]
        foreach label [dict get $row labels] {
            lassign $label net layer a b c d
            dict lappend buses $net [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
        }
    }

    # One n-well over every p row and its taps
    if {$type eq "p"} {
        set wells {}
        foreach shape $shapes {
            if {[lindex $shape 0] in {pdiff nsd}} {
                lappend wells $shape
            }
        }
        lappend shapes [list nwell {*}[grow [bbox_of $wells] [rulenm difftap.8]]]
    }

    # Gate trunk over the middle of the rows
    set via [expr {[rulenm via.1a] + 2 * [rulenm via.4a]}]
    set length [lindex [dict get $row bbox] 2]
    set x [expr {(($length - $via) / 2 / 5) * 5}]
    set trunk [trunk $x [dict get $buses G]]
    lappend shapes {*}$trunk
    set labels [list [list G {*}[lindex $trunk end]]]

    # Ring on the rail, tied to every rail bus of the rows
    set options [expr {$type eq "p" ? {-well_inside 1} : {}}]
    set guard [ring_plan $ring [bbox_of $shapes] $rail {*}$options]
    lappend shapes {*}[dict get $guard shapes]
    lappend labels {*}[dict get $guard labels]
    lappend shapes {*}[ring_ties $guard [dict get $buses $rail]]

    # Latch-up, against the row taps and the ring
    set diffusions {}
    set taps {}
    foreach shape $shapes {
        lassign $shape layer
        if {$layer eq [device $type diff]} {
            lappend diffusions [lrange $shape 1 4]
        } elseif {$layer eq [device $type tap]} {
            lappend taps [lrange $shape 1 4]
        }
    }
    set reach [latchup_reach $diffusions $taps]
    if {$reach > [rulenm LU.2]} {
        error "$cell: parameter finger_w: a finger of $finger_w um reaches [expr {$reach / 1000.0}] um from the nearest tap, over the [rule LU.2] um latch-up distance"
    }

    set W [nm $finger_w]
    set L [nm $l]
    set nf [expr {$fingers * $rows}]
    set devices [list [list XC $rail G $rail $rail $type [expr {$W * $nf}] $L $nf]]
    set gate [expr {$nf * $finger_w * $l}]
    set nominal [expr {[cox $type] * $gate}]
    set bbox [bbox_of $shapes]
    lassign [footprint $shapes] bx0 by0 bx1 by1
    set fraction [expr {$gate / (($bx1 - $bx0) * ($by1 - $by0) / 1e6)}]
    set model [device $type model]
    return [dict create cell $cell type $type l $l w $finger_w \
        shapes $shapes labels $labels ports [list G $rail] devices $devices \
        bbox $bbox nominal $nominal gate_area $gate gate_fraction $fraction reach $reach \
        about "decap of $model, gate G over $rail, $rows [expr {$rows == 1 ? "row" : "rows"}] of $fingers [expr {$fingers == 1 ? "finger" : "fingers"}] of $finger_w um at L $l um, [format %g $gate] um2 of gate in [dict get {ptap "a p-tap ring" ntap "an n-well ring"} $ring]; nominal [format %.4g [expr {$nominal * 1e12}]] pF at tt (Cox W L)" \
        generator "swing::mos_decap"]
}

proc swing::mos_decap {cell args} {
    return [build [plan_mos_decap $cell {*}$args]]
}
