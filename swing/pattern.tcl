# Finger order on one diffusion, and the net of every source or drain region

# A pair shares its source. In ABBA each letter is one finger, so the drain of A sits
# at both ends and the drain of B in the middle. A single-finger ABAB would leave B
# without a drain of its own on a shared source, so in ABAB each letter is a
# drain-sharing pair of fingers (AABB).
proc swing::pair_sequence {pattern fingers} {
    switch -- $pattern {
        ABBA { set unit {A B B A} }
        ABAB { set unit {A A B B} }
        default { error "swing: unknown pair pattern $pattern" }
    }
    if {$fingers < 2 || $fingers % 2} {
        error "swing: pattern $pattern needs an even number of fingers a device, not $fingers"
    }
    set sequence {}
    for {set i 0} {$i < $fingers / 2} {incr i} {
        lappend sequence {*}$unit
    }
    return $sequence
}

# The mirror device M and its cascode C in series. Each block S M X (C D C X)... M S
# holds two mirror fingers and 2 * multiple cascode fingers, so both ends are sources.
proc swing::stack_sequence {fingers multiple} {
    if {$fingers < 2 || $fingers % 2} {
        error "swing: a cascode stack needs an even number of mirror fingers, not $fingers"
    }
    set block [list M]
    for {set i 0} {$i < 2 * $multiple} {incr i} {
        lappend block C
    }
    lappend block M
    set sequence {}
    for {set i 0} {$i < $fingers / 2} {incr i} {
        lappend sequence {*}$block
    }
    return $sequence
}

# Walk the row from the left: each finger joins its drain and source, so the region
# after a finger is the terminal of that finger that the region before it is not.
# terminals maps each device to {drain source}. Both ends of the row are tried as a
# drain and as a source; a row that fits neither way is an error.
proc swing::region_nets {sequence terminals} {
    set first [lindex $sequence 0]
    set fits {}
    foreach start [dict get $terminals $first] {
        set regions [list $start]
        set ok 1
        foreach finger $sequence {
            set pins [dict get $terminals $finger]
            set here [lindex $regions end]
            set at [lsearch -exact $pins $here]
            if {$at < 0} {
                set ok 0
                break
            }
            lappend regions [lindex $pins [expr {1 - $at}]]
        }
        if {$ok} {
            lappend fits $regions
        }
    }
    if {[llength $fits] == 0} {
        error "swing: the fingers [join $sequence {}] cannot share one diffusion"
    }
    # Prefer the walk that ends the row on sources, where the dummies sit.
    foreach regions $fits {
        set ends [list [lindex $regions 0] [lindex $regions end]]
        set sources {}
        foreach {device pins} $terminals {
            lappend sources [lindex $pins 1]
        }
        if {[lindex $ends 0] in $sources && [lindex $ends 1] in $sources} {
            return $regions
        }
    }
    return [lindex $fits 0]
}

# End dummies: each sits between the row's outer region and a new region on the rail,
# with its gate on the rail as well.
proc swing::add_dummies {sequence regions rail count} {
    for {set i 0} {$i < $count} {incr i} {
        set sequence [list DUM {*}$sequence DUM]
        set regions [list $rail {*}$regions $rail]
    }
    return [list $sequence $regions]
}

# Mean finger position of a device, in finger pitches from the left end
proc swing::centroid {sequence device} {
    set sum 0.0
    set count 0
    set i 0
    foreach finger $sequence {
        if {$finger eq $device} {
            set sum [expr {$sum + $i}]
            incr count
        }
        incr i
    }
    if {$count == 0} {
        error "swing: no finger of $device in [join $sequence {}]"
    }
    return [expr {$sum / $count}]
}
