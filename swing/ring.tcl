# Guard rings: a p-tap ring, or an n-well ring with n-taps, optionally over deep n-well.
#
# Every kind has the same ring of tap, li and metal 1, each side one contacted tap wide,
# with the sides overlapping at the corners. The ring is grown until the contact rows of
# both axes land exactly on the contact pitch, so the contacts stand on one lattice and
# every corner carries one. The n-well kinds add their well around the tap, and the deep
# n-well kind puts the well across the edge of a deep n-well that fills the inside.

# Plan a ring of kind ptap, ntap or dnw around box {x0 y0 x1 y1} in nm, the bounding box
# of everything inside it, wells included. -well_inside 1 (ntap only) spreads the n-well
# over the whole inside, for content whose own n-well must merge with the ring's.
# The result holds shapes and labels as a finger row's do, outer (the ring's bounding
# box), inner (the box that the ring and its wells leave clear) and metal (the outline
# of the tap ring, which its metal 1 covers), all in nm.
proc swing::ring_plan {kind box net args} {
    if {$kind ni {ptap ntap dnw}} {
        error "swing: no guard ring of kind $kind (ptap, ntap or dnw)"
    }
    set grid [rulenm grid]
    if {[llength $box] != 4} {
        error "swing: ring box \"$box\" is not {x0 y0 x1 y1}"
    }
    foreach value $box {
        if {![string is integer -strict $value] || $value % $grid} {
            error "swing: ring box \"$box\" is not in whole nm on the $grid nm grid"
        }
    }
    lassign $box bx0 by0 bx1 by1
    if {$bx1 <= $bx0 || $by1 <= $by0} {
        error "swing: ring box \"$box\" is empty"
    }
    if {[llength $args] % 2} {
        error "swing: ring options must come in name and value pairs, got \"$args\""
    }
    set well_inside 0
    foreach {option value} $args {
        if {$option ne "-well_inside"} {
            error "swing: unknown ring option $option (known: -well_inside)"
        }
        if {$value ni {0 1}} {
            error "swing: ring option -well_inside: \"$value\" is not 0 or 1"
        }
        set well_inside $value
    }
    if {$well_inside && $kind ne "ntap"} {
        error "swing: -well_inside is for an ntap ring, not $kind"
    }

    set cut [rulenm licon.1]
    set edge [rulenm licon.7]
    set tap [expr {$cut + 2 * $edge}]
    set pitch [expr {$cut + max([rulenm licon.2], [rulenm ct.2])}]
    set margin [rulenm difftap.10]

    # Box to tap, the same for every kind. nwell.2a sets it, because a pfet row's n-well
    # on the box edge must stand 1.27 um off the well around the n-taps, which is further
    # than any diffusion-to-tap or diffusion-to-well rule asks.
    set clear [expr {[rulenm nwell.2a] + $margin}]

    # Tap ring, grown on each axis to a whole number of pitches between corner contacts
    set ring {}
    foreach {low high} [list $bx0 $bx1 $by0 $by1] {
        set length [expr {$high - $low + 2 * ($clear + $tap)}]
        set extra [expr {($pitch - ($length - 2 * $edge - $cut) % $pitch) % $pitch}]
        set below [expr {($extra / 2 / $grid) * $grid}]
        lappend ring [expr {$low - $clear - $tap - $below}] \
            [expr {$high + $clear + $tap + $extra - $below}]
    }
    lassign $ring tx0 tx1 ty0 ty1
    set sides [list \
        [list $tx0 $ty0 $tx1 [expr {$ty0 + $tap}]] \
        [list $tx0 [expr {$ty1 - $tap}] $tx1 $ty1] \
        [list $tx0 $ty0 [expr {$tx0 + $tap}] $ty1] \
        [list [expr {$tx1 - $tap}] $ty0 $tx1 $ty1]]

    set type [expr {$kind eq "ptap" ? "n" : "p"}]
    set taplayer [device $type tap]
    set tapc [device $type tapc]
    set shapes {}
    foreach side $sides {
        foreach layer [list $taplayer li m1] {
            lappend shapes [list $layer {*}$side]
        }
    }

    # Contacts, the bottom and top rows from corner to corner and the side columns between
    set columns [expr {($tx1 - $tx0 - 2 * $edge - $cut) / $pitch}]
    set rows [expr {($ty1 - $ty0 - 2 * $edge - $cut) / $pitch}]
    set places {}
    for {set i 0} {$i <= $columns} {incr i} {
        set x [expr {$tx0 + $edge + $i * $pitch}]
        lappend places [list $x [expr {$ty0 + $edge}]] [list $x [expr {$ty1 - $edge - $cut}]]
    }
    for {set j 1} {$j < $rows} {incr j} {
        set y [expr {$ty0 + $edge + $j * $pitch}]
        lappend places [list [expr {$tx0 + $edge}] $y] [list [expr {$tx1 - $edge - $cut}] $y]
    }
    foreach place $places {
        lassign $place x y
        foreach layer [list $tapc mcon] {
            lappend shapes [list $layer $x $y [expr {$x + $cut}] [expr {$y + $cut}]]
        }
    }

    # N-well band, from difftap.10 inside the tap and at least as wide as nwell.1 asks.
    # Over deep n-well it also overlaps the deep n-well's edge by nwell.6 inside and
    # nwell.5 outside.
    set hole [list [expr {$tx0 + $tap + $margin}] [expr {$ty0 + $tap + $margin}] \
        [expr {$tx1 - $tap - $margin}] [expr {$ty1 - $tap - $margin}]]
    set inner [list [expr {$tx0 + $tap}] [expr {$ty0 + $tap}] \
        [expr {$tx1 - $tap}] [expr {$ty1 - $tap}]]
    set outer [list $tx0 $ty0 $tx1 $ty1]
    if {$kind ne "ptap"} {
        set band [expr {max([rulenm nwell.1], $tap + 2 * $margin)}]
        if {$kind eq "dnw"} {
            set band [expr {max($band, [rulenm nwell.5] + [rulenm nwell.6])}]
            set deep [grow $hole [rulenm nwell.6]]
            lappend shapes [list dnwell {*}$deep]
        }
        set outer [grow $hole $band]
        lassign $outer wx0 wy0 wx1 wy1
        lassign $hole hx0 hy0 hx1 hy1
        if {$well_inside} {
            lappend shapes [list nwell {*}$outer]
        } else {
            lappend shapes [list nwell $wx0 $wy0 $wx1 $hy0] [list nwell $wx0 $hy1 $wx1 $wy1] \
                [list nwell $wx0 $wy0 $hx0 $wy1] [list nwell $hx1 $wy0 $wx1 $wy1]
        }
        set inner $hole
    }

    return [dict create kind $kind net $net box $box shapes $shapes \
        labels [list [list $net m1 {*}[lindex $sides 0]]] outer $outer inner $inner \
        metal [list $tx0 $ty0 $tx1 $ty1]]
}

proc swing::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

# A guard ring alone, around a fixed box of width by height um with its lower left
# corner at the origin
proc swing::plan_guard_ring {cell args} {
    set p [parse_params $cell {
        {kind   enum {ptap ntap dnw}}
        {net    name {}}
        {width  um   {1 500}}
        {height um   {1 500}}
    } $args]
    dict with p {}
    set plan [ring_plan $kind [list 0 0 [nm $width] [nm $height]] $net]
    set drawn [dict get {
        ptap "p-tap ring"
        ntap "n-well ring with n-taps"
        dnw  "n-well ring with n-taps over the edge of deep n-well"
    } $kind]
    dict set plan cell $cell
    dict set plan ports [list $net]
    dict set plan devices {}
    dict set plan about "$drawn on $net around a box of $width x $height um"
    dict set plan generator "swing::guard_ring"
    return $plan
}

proc swing::guard_ring {cell args} {
    return [build [plan_guard_ring $cell {*}$args]]
}
