# The generator's cascoded mirror sets drawn in three forms, and the bounding box and
# gate fraction of each, written as the reStructuredText table of doc/forms.rst. Run
# from the project's root as tclsh cells/forms.tcl OUT. Only plans are made, so the
# box is the one of the GDS that Magic would write (swing::footprint).

package require swing

# The n set: MN1, MN2_1, MN2_2, MNO, MN2_3, MN2_4 (W 40 L 5 nf 8) under cascodes of
# twice their W/L. The p set: MP3, MP4, MPO (W 80 L 5 nf 16) under theirs.
set sets {
    n {
        label "n set of six"
        ring ptap
        mirror {ratio 1:1:1:1:1:1 fingers 8}
        sources {S R R S R R}
        drains {G D2 D2 D3 D2 D2}
        mids {X1 X2 X3 X4 X5 X6}
    }
    p {
        label "p set of three"
        ring ntap
        mirror {ratio 1:1:1 fingers 16}
        sources {S S S}
        drains {G D2 D3}
        mids {X1 X2 X3}
    }
}

# Each form as a list of arrays {proc parameters}. The first is the mirror array as it
# was before sources and gates could be named, a gate bus a device and one source.
# Its cascodes stand in on a shared source, which is not the circuit and only
# measures their area.
proc forms {type set} {
    dict with set {}
    set base [list type $type finger_w 5 l 5 ring $ring]
    set cascodes [list ratio [dict get $mirror ratio] fingers [expr {2 * [dict get $mirror fingers]}]]
    set parts [llength $sources]
    set shared [lrepeat $parts G]
    set cascode_gates [lrepeat $parts GC]
    set today [list \
        [list mirror_array [concat $base $mirror]] \
        [list mirror_array [concat $base $cascodes]]]
    if {$type eq "n"} {
        # MN2 stands on RS, so it needs an array of its own
        set today [list \
            [list mirror_array [concat $base {ratio 1:1 fingers 8}]] \
            [list mirror_array [concat $base {ratio 1:1:1:1 fingers 8}]] \
            [list mirror_array [concat $base $cascodes]]]
    }
    set separate [list \
        [list mirror_array [concat $base $mirror [list drains $mids gates $shared sources $sources]]] \
        [list mirror_array [concat $base $cascodes [list drains $drains gates $cascode_gates sources $mids rail S]]]]
    set stacked [list \
        [list cascode_array [concat $base $mirror [list multiple 2 drains $drains sources $sources]]]]
    return [list \
        "a gate bus a device" $today \
        "a source net a device" $separate \
        "stacked" $stacked]
}

# Gate area of the devices, dummies left out, in um2
proc gate_area {plan} {
    set area 0.0
    foreach device [dict get $plan devices] {
        lassign $device name - - - - - w l
        if {![string match XDUM* $name]} {
            set area [expr {$area + $w * $l / 1e6}]
        }
    }
    return $area
}

# The least area of an array over every rows count that places it, as
# {rows width height gate}
proc best_array {primitive parameters} {
    set best {}
    foreach rows {1 2 3 4 5 6 7 8} {
        if {[catch {swing::plan_$primitive forms {*}$parameters rows $rows} plan]} {
            continue
        }
        lassign [swing::footprint [dict get $plan shapes]] x0 y0 x1 y1
        set width [expr {($x1 - $x0) / 1000.0}]
        set height [expr {($y1 - $y0) / 1000.0}]
        if {![llength $best] || $width * $height < [lindex $best 1] * [lindex $best 2]} {
            set best [list $rows $width $height [gate_area $plan]]
        }
    }
    if {![llength $best]} {
        error "forms: no rows count places $primitive $parameters"
    }
    return $best
}

# One array at a given rows count, as {width height gate}
proc array_at {primitive parameters rows} {
    set plan [swing::plan_$primitive forms {*}$parameters rows $rows]
    lassign [swing::footprint [dict get $plan shapes]] x0 y0 x1 y1
    return [list [expr {($x1 - $x0) / 1000.0}] [expr {($y1 - $y0) / 1000.0}] [gate_area $plan]]
}

proc table {rows} {
    set widths {}
    foreach row $rows {
        set i 0
        foreach cell $row {
            set length [string length $cell]
            if {$i >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $i]} {
                lset widths $i $length
            }
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    set first 1
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {$first} {
            lappend lines $rule
            set first 0
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh cells/forms.tcl OUT"
    exit 2
}
set out [lindex $argv 0]

set rows [list {Set Form Arrays Rows "Bounding boxes (um)" "Area (um2)" "Gate (um2)" "Gate fraction"}]
if {[catch {
    foreach type {n p} {
        set set [dict get $sets $type]
        foreach {form arrays} [forms $type $set] {
            set area 0.0
            set gate 0.0
            set boxes {}
            set counts {}
            foreach array $arrays {
                lassign [best_array {*}$array] count width height devices
                set area [expr {$area + $width * $height}]
                set gate [expr {$gate + $devices}]
                lappend boxes [format "%.2f x %.2f" $width $height]
                lappend counts $count
            }
            lappend rows [list [dict get $set label] $form [llength $arrays] [join $counts " + "] \
                [join $boxes " + "] [format %.0f $area] [format %.0f $gate] [format %.3f [expr {$gate / $area}]]]
        }
    }

    # The stacked p set at six rows, denser than the eight of the grid cell
    set p [dict get $sets p]
    set stacked [lindex [dict get [forms p $p] stacked] 0]
    set sweep [list {Rows "Bounding box (um)" "Area (um2)" "Gate fraction"}]
    foreach count {4 6 8} {
        lassign [array_at {*}$stacked $count] width height gate
        lappend sweep [list $count [format "%.2f x %.2f" $width $height] \
            [format %.0f [expr {$width * $height}]] [format %.3f [expr {$gate / ($width * $height)}]]]
    }
} message]} {
    puts stderr "forms: $message"
    exit 1
}

set text ".. Generated by cells/forms.tcl (make forms); edit that script, not this file.\n\n"
append text "[table $rows]\n\nThe stacked p set of three at four, six and eight rows:\n\n[table $sweep]\n"
set file [open $out w]
puts -nonewline $file $text
close $file
puts "forms: [expr {[llength $rows] - 1}] forms written to $out"
