# Keep-outs between cells placed side by side, and placing by them.
#
# Two cells whose LEF boxes touch are not yet legal neighbours: a ring's implant, a
# well or a MiM plate of one may sit closer to the other's shapes than a spacing rule
# allows. swing::keepout reads both saved cells, flattened through their instances,
# and finds for each layer class how deep its nearest shape lies inside the facing
# edge of the cell's LEF box (its FIXED_BBOX, which lef write gives as SIZE); a shape
# past the edge, as a standard cell's well and rails are, lies at a negative depth.
# A rule of spacing s between a class of one cell and a class of the other asks for a
# gap of s less both depths, and the keep-out is the largest gap that any rule asks,
# never below 0, so boxes never overlap. Shapes count as facing wherever they lie
# along the edge, so the keep-out holds for any alignment; where the binding shapes
# do face each other, one grid step closer breaks the binding rule. Two rings of one
# kind and one net are kept apart by the same rules, never laid on a shared ring.

namespace eval swing {
    # Saved cells already read, by path, with the file's modification time
    variable layout_cache [dict create]
    # Sides of a placement, and the edges that face each other on each
    variable facing {right {right left} left {left right} above {top bottom} below {bottom top}}
    # Magic's getcell orientation for each LEF orientation
    variable orients {N {} FS v FN h S 180}
}

# The saved layout of a cell loaded in this Magic session, found in the working
# folder, the folder that swing::output names, or on Magic's search path. A cell that
# is not loaded, that has changes not yet saved, or that has no LEF box is refused.
proc swing::cell_layout {cell} {
    variable layout_cache
    if {![in_magic]} {
        error "swing: the keep-out of $cell reads cells loaded in Magic (run under magic -dnull -noconsole)"
    }
    if {$cell ni [cellname list allcells]} {
        error "swing: cell $cell is not loaded in this Magic session"
    }
    if {"modified" in [cellname flags $cell]} {
        error "swing: cell $cell has changes that are not saved, so its file is not what Magic holds"
    }
    variable magdir
    set path ""
    foreach folder [list [pwd] $magdir {*}[path search]] {
        if {[file exists [file join $folder $cell.mag]]} {
            set path [file join $folder $cell.mag]
            break
        }
    }
    if {$path eq ""} {
        error "swing: cell $cell has no saved file in the working folder or on Magic's search path"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $layout_cache $path] && [lindex [dict get $layout_cache $path] 0] eq $stamp} {
        set layout [lindex [dict get $layout_cache $path] 1]
    } else {
        set layout [read_layout $path]
        if {![llength [dict get $layout fixed]]} {
            error "swing: cell $cell has no LEF box: its file gives no FIXED_BBOX"
        }
        dict set layout classes [keepout_classes $layout [string match sky130_fd_sc_hd__* $cell]]
        dict set layout_cache $path [list $stamp $layout]
    }
    return $layout
}

# The rectangles of each keep-out class in a flattened layout, as a dict class ->
# rectangles in nm, the derived classes included
proc swing::keepout_classes {layout {sc_hd 0}} {
    variable keepout_classes
    variable keepout_grow
    variable keepout_sc_hd
    set rects [dict get $layout rects]
    set classes [dict create]
    foreach class [array names keepout_classes] {
        set list {}
        foreach layer $keepout_classes($class) {
            if {[dict exists $rects $layer]} {
                lappend list {*}[dict get $rects $layer]
            }
        }
        if {[llength $list]} {
            dict set classes $class $list
        }
    }
    set get {{classes names} {
        set list {}
        foreach name $names {
            if {[dict exists $classes $name]} {
                lappend list {*}[dict get $classes $name]
            }
        }
        return $list
    }}

    # Implants, nitride poly cut and the resistor implant, as Magic's GDS grows them
    set implant [nm $keepout_grow(implant)]
    set derived [dict create nimp {} pimp {} npc {} rpm {}]
    foreach rect [apply $get $classes {ndiff ntap}] {
        dict lappend derived nimp [grow $rect $implant]
    }
    foreach rect [apply $get $classes {pdiff ptap}] {
        dict lappend derived pimp [grow $rect $implant]
    }
    foreach rect [apply $get $classes polyres] {
        dict lappend derived pimp [grow $rect [nm $keepout_grow(implant_res)]]
        dict lappend derived npc [grow $rect [nm $keepout_grow(npc_res)]]
        dict lappend derived rpm [grow $rect [rpm_grow $rect]]
    }
    foreach rect [apply $get $classes pc] {
        dict lappend derived npc [grow $rect [nm $keepout_grow(npc)]]
    }
    # A kit standard cell's implants and nitride poly cut, as the kit's GDS draws them
    if {$sc_hd} {
        lassign [dict get $layout fixed] bx0 by0 bx1 by1
        set past [nm [dict get $keepout_sc_hd implant_past]]
        foreach class {nimp pimp} {
            dict lappend derived $class [list $bx0 [expr {$by0 - $past}] $bx1 [expr {$by1 + $past}]]
        }
        dict lappend derived npc [list $bx0 [expr {$by0 + [nm [dict get $keepout_sc_hd npc_from]]}] \
            $bx1 [expr {$by0 + [nm [dict get $keepout_sc_hd npc_to]]}]]
    }

    # Wide metal: a solid rectangle of the class at least 3.005 um across both ways
    # (Magic's widespacing width); a shape of any other outline counts as narrow
    foreach layer {m1 m2 m3 m4} {
        foreach group [components [apply $get $classes $layer]] {
            if {[is_wide $group]} {
                dict lappend derived ${layer}w {*}$group
            }
        }
    }
    # A MiM's bottom plate: metal 3 that holds a MiM
    foreach group [components [apply $get $classes m3]] {
        if {[overlaps_any $group [apply $get $classes capm]]} {
            dict lappend derived m3plate {*}$group
        }
    }
    dict for {class list} $derived {
        if {[llength $list]} {
            dict set classes $class $list
        }
    }
    return $classes
}

# How far Magic's resistor implant reaches past a resistor rectangle: rpm.3, or half of
# what the rectangle lacks of rpm.1a across, on the 5 nm grid (as swing::footprint)
proc swing::rpm_grow {rect} {
    lassign $rect x0 y0 x1 y1
    set across [expr {min($x1 - $x0, $y1 - $y0)}]
    set by [expr {max([rulenm rpm.3], ([rulenm rpm.1a] - $across + 1) / 2)}]
    return [expr {(($by + 4) / 5) * 5}]
}

proc swing::is_wide {group} {
    lassign [rects_bbox $group] x0 y0 x1 y1
    if {min($x1 - $x0, $y1 - $y0) < 3005} {
        return 0
    }
    set area 0
    foreach rect $group {
        lassign $rect a b c d
        incr area [expr {($c - $a) * ($d - $b)}]
    }
    return [expr {$area == ($x1 - $x0) * ($y1 - $y0)}]
}

proc swing::overlaps_any {rects others} {
    foreach rect $rects {
        lassign $rect a0 b0 a1 b1
        foreach other $others {
            lassign $other c0 d0 c1 d1
            if {min($a1, $c1) > max($a0, $c0) && min($b1, $d1) > max($b0, $d0)} {
                return 1
            }
        }
    }
    return 0
}

# Depth of each class's nearest shape inside one edge (left, right, bottom or top) of a
# box, in nm: a dict class -> depth, negative where a shape reaches past the edge
proc swing::edge_depths {classes box edge} {
    lassign $box bx0 by0 bx1 by1
    set depths [dict create]
    dict for {class rects} $classes {
        set depth ""
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            set d [switch -- $edge {
                left   {expr {$x0 - $bx0}}
                right  {expr {$bx1 - $x1}}
                bottom {expr {$y0 - $by0}}
                top    {expr {$by1 - $y1}}
            }]
            if {$depth eq "" || $d < $depth} {
                set depth $d
            }
        }
        dict set depths $class $depth
    }
    return $depths
}

# The least gap in nm between two facing edges, from their depths, and the rule that
# sets it: {gap rule}. The first rule of the list wins a tie; a gap that no rule asks
# for is 0, set by the boxes themselves.
proc swing::keepout_gap {depths_a depths_b} {
    variable keepout_rules
    set best 0
    set binding "box"
    set least {{depths names} {
        set depth ""
        foreach name $names {
            if {[dict exists $depths $name]} {
                set d [dict get $depths $name]
                if {$depth eq "" || $d < $depth} {
                    set depth $d
                }
            }
        }
        return $depth
    }}
    foreach rule $keepout_rules {
        lassign $rule name spacing first second
        foreach {p q} [list $first $second $second $first] {
            set da [apply $least $depths_a $p]
            set db [apply $least $depths_b $q]
            if {$da eq "" || $db eq ""} {
                continue
            }
            set gap [expr {[nm $spacing] - $da - $db}]
            if {$gap > $best} {
                set best $gap
                set binding $name
            }
        }
    }
    set grid [rulenm grid]
    return [list [expr {(($best + $grid - 1) / $grid) * $grid}] $binding]
}

# The edge of a cell that faces a side once the cell is turned by a LEF orientation
proc swing::turned_edge {edge orient} {
    set swap [dict create left right right left top bottom bottom top]
    if {($orient in {FN S} && $edge in {left right}) || ($orient in {FS S} && $edge in {top bottom})} {
        return [dict get $swap $edge]
    }
    return $edge
}

# The corner of a box that a LEF orientation brings to the lower left
proc swing::turned_corner {box orient} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$orient in {FN S} ? $x1 : $x0}] [expr {$orient in {FS S} ? $y1 : $y0}]]
}

proc swing::check_side {side sides} {
    if {$side ni $sides} {
        error "swing: side \"$side\" is not one of [join $sides {, }]"
    }
}

proc swing::check_orient {orient} {
    variable orients
    if {![dict exists $orients $orient]} {
        error "swing: orientation \"$orient\" is not one of [join [dict keys $orients] {, }]"
    }
}

# Keep-out between cell A and cell B placed beside it on SIDE (right: B to the right
# of A; above: B above A), each turned by its orientation: {gap_nm rule}
proc swing::keepout_detail {a b side {orient_a N} {orient_b N}} {
    variable facing
    check_side $side {right above}
    check_orient $orient_a
    check_orient $orient_b
    set layouts {}
    foreach cell [list $a $b] {
        lappend layouts [cell_layout $cell]
    }
    lassign [dict get $facing $side] edge_a edge_b
    set depths {}
    foreach layout $layouts edge [list $edge_a $edge_b] orient [list $orient_a $orient_b] {
        lappend depths [edge_depths [dict get $layout classes] [dict get $layout fixed] \
            [turned_edge $edge $orient]]
    }
    return [keepout_gap {*}$depths]
}

# Keep-out of CELL placed on SIDE (right, left, above or below) of OTHER, each turned
# by its orientation: {gap_nm rule}
proc swing::keepout_beside {other other_orient cell orient side} {
    switch -- $side {
        right { return [keepout_detail $other $cell right $other_orient $orient] }
        above { return [keepout_detail $other $cell above $other_orient $orient] }
        left  { return [keepout_detail $cell $other right $orient $other_orient] }
        below { return [keepout_detail $cell $other above $orient $other_orient] }
    }
    check_side $side {right left above below}
}

# The least distance in um between the LEF boxes of cells A and B, B to the right of A
# (SIDE right) or above it (SIDE above), at which the pair is clean
proc swing::keepout {a b side} {
    return [expr {[lindex [keepout_detail $a $b $side] 0] / 1000.0}]
}

# Keep-out in um that a block's LEF box must reach past its GDS on each side, so that a
# row of the kit's sc_hd cells can abut it there in either flip: a dict side -> {um
# rule cell}, the largest over the cells named
proc swing::keepout_row {block {cells {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__decap_4}}} {
    set result [dict create]
    foreach side {right left above below} {
        set best {-1 "" ""}
        foreach cell $cells {
            foreach orient {N FS FN S} {
                set found [keepout_beside $block N $cell $orient $side]
                if {[lindex $found 0] > [lindex $best 0]} {
                    set best [list {*}$found $cell]
                }
            }
        }
        lassign $best gap rule cell
        dict set result $side [list [expr {$gap / 1000.0}] $rule $cell]
    }
    return $result
}

# Options of a command as a dict, from its defaults and the name and value pairs given
proc swing::options {command defaults arguments} {
    set options [dict create {*}$defaults]
    if {[llength $arguments] % 2} {
        error "swing: options of $command must come in name and value pairs, got \"$arguments\""
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "swing: unknown option $option of $command (known: [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    return $options
}

# Place a cell in the edit cell with the lower left corner of its LEF box, turned by
# its orientation, at x y um. Returns the placement: a dict of inst, cell, orient and
# box (the LEF box in the edit cell, in nm).
proc swing::place {cell x y args} {
    variable orients
    set options [options place {-orient N -name ""} $args]
    set orient [dict get $options -orient]
    check_orient $orient
    foreach value [list $x $y] {
        if {![string is double -strict $value]} {
            error "swing: place $cell at \"$x $y\": not a point in um"
        }
    }
    set fixed [dict get [cell_layout $cell] fixed]
    lassign $fixed cx0 cy0 cx1 cy1
    lassign [turned_corner $fixed $orient] rx ry
    set px [nm $x]
    set py [nm $y]
    set unit [internal_nm]
    foreach value [list $rx $ry $px $py] {
        if {$value % $unit} {
            error "swing: place $cell at \"$x $y\": $value nm is off the $unit nm grid"
        }
    }
    units internal
    snap internal
    set inst [getcell $cell {*}[dict get $orients $orient] \
        child [expr {$rx / $unit}] [expr {$ry / $unit}] parent [expr {$px / $unit}] [expr {$py / $unit}]]
    if {[dict get $options -name] ne ""} {
        identify [dict get $options -name]
        set inst [dict get $options -name]
    }
    set box [list $px $py [expr {$px + $cx1 - $cx0}] [expr {$py + $cy1 - $cy0}]]
    return [dict create inst $inst cell $cell orient $orient box $box]
}

# Place a cell beside a placement on SIDE (right, left, above or below) at their
# keep-out, with -gap um more for routing. Edges align at the bottom (right, left) or
# at the left (above, below) unless -align gives top, right or center.
proc swing::place_beside {placed cell side args} {
    check_side $side {right left above below}
    set options [options place_beside {-orient N -name "" -gap 0 -align ""} $args]
    set gap [dict get $options -gap]
    if {![string is double -strict $gap] || $gap < 0} {
        error "swing: -gap \"$gap\" is not a distance of 0 um or more"
    }
    set orient [dict get $options -orient]
    set found [keepout_beside [dict get $placed cell] [dict get $placed orient] $cell $orient $side]
    set distance [expr {[lindex $found 0] + [nm $gap]}]
    lassign [dict get $placed box] ax0 ay0 ax1 ay1
    lassign [dict get [cell_layout $cell] fixed] cx0 cy0 cx1 cy1
    set w [expr {$cx1 - $cx0}]
    set h [expr {$cy1 - $cy0}]
    set align [dict get $options -align]
    if {$side in {right left}} {
        set allowed {bottom top center}
    } else {
        set allowed {left right center}
    }
    if {$align eq ""} {
        set align [lindex $allowed 0]
    }
    if {$align ni $allowed} {
        error "swing: -align \"$align\" beside on the $side is not one of [join $allowed {, }]"
    }
    set grid [rulenm grid]
    set centre {{low high size grid} {
        set offset [expr {($high - $low - $size) / 2}]
        return [expr {$low + ($offset / $grid) * $grid}]
    }}
    switch -- $side {
        right { set x [expr {$ax1 + $distance}] }
        left  { set x [expr {$ax0 - $distance - $w}] }
        above { set y [expr {$ay1 + $distance}] }
        below { set y [expr {$ay0 - $distance - $h}] }
    }
    switch -- $align {
        bottom { set y $ay0 }
        top    { set y [expr {$ay1 - $h}] }
        left   { set x $ax0 }
        right  { set x [expr {$ax1 - $w}] }
        center {
            if {$side in {right left}} {
                set y [apply $centre $ay0 $ay1 $h $grid]
            } else {
                set x [apply $centre $ax0 $ax1 $w $grid]
            }
        }
    }
    set placement [place $cell [expr {$x / 1000.0}] [expr {$y / 1000.0}] \
        -orient $orient -name [dict get $options -name]]
    dict set placement keepout [list [lindex $found 0] [lindex $found 1]]
    return $placement
}

# Ports of a built cell, in the order of its subcircuit
proc swing::cell_ports {cell} {
    variable spicedir
    set path [file join $spicedir $cell.spice]
    if {![file exists $path]} {
        error "swing: cell $cell has no subcircuit at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp -line "^\\.subckt $cell\\s+(.*)$" $text -> ports]} {
        error "swing: $path holds no subcircuit $cell"
    }
    return $ports
}

# Label a port of the edit cell on every pin of a child's port: the child's label
# rectangle, moved to where the placement puts it, gets a patch of its own metal
proc swing::label_child_port {placed port name index} {
    variable label_layers
    set cell [dict get $placed cell]
    set layout [cell_layout $cell]
    lassign [dict get $placed box] px0 py0
    set orient [dict get $placed orient]
    # The orientation's transform, then the shift that brings the box to its place
    set a [expr {$orient in {FN S} ? -1 : 1}]
    set e [expr {$orient in {FS S} ? -1 : 1}]
    lassign [turned_corner [dict get $layout fixed] $orient] rx ry
    set transform [list $a 0 [expr {$px0 - $a * $rx}] 0 $e [expr {$py0 - $e * $ry}]]
    set found 0
    foreach label [dict get $layout labels] {
        lassign $label text layer x0 y0 x1 y1
        if {$text ne $port} {
            continue
        }
        if {[dict exists $label_layers $layer]} {
            set layer [dict get $label_layers $layer]
        } elseif {$layer ni [dict values $label_layers]} {
            error "swing: port $port of $cell is labelled on $layer, which is no metal"
        }
        box_nm {*}[transform_rect $transform [list $x0 $y0 $x1 $y1]]
        paint $layer
        label $name c $layer
        port make $index
        set found 1
    }
    if {!$found} {
        error "swing: port $port of $cell has no label in its layout"
    }
}

# Two grid cells placed side by side at their keep-out: the first at the origin, the
# second to its right or above it, bottom or left edges aligned. Each port of the first
# is a port a_PORT of the pair, each of the second b_PORT; joins names pairs of ports,
# one of each cell, that are one net above (as two taps of the substrate are), and
# each such pair is the port named after the first's.
proc swing::placed_pair {cell args} {
    variable magdir
    variable spicedir
    set p [parse_params $cell {
        {first  name {}}
        {second name {}}
        {side   enum {right above}}
        {joins  names {} {}}
    } $args]
    dict with p {}
    if {[llength $joins] % 2} {
        error "$cell: parameter joins: \"$joins\" is not pairs of a port of $first and a port of $second"
    }
    if {![in_magic]} {
        error "$cell: placing needs Magic (run the build under magic -dnull -noconsole)"
    }
    if {$cell in [cellname list allcells]} {
        error "$cell: a cell of this name is already loaded"
    }
    set ports_a [cell_ports $first]
    set ports_b [cell_ports $second]
    set names [dict create]
    foreach port $ports_a {
        dict set names a,$port a_$port
    }
    foreach port $ports_b {
        dict set names b,$port b_$port
    }
    foreach {pa pb} $joins {
        if {$pa ni $ports_a} {
            error "$cell: parameter joins: $first has no port $pa"
        }
        if {$pb ni $ports_b} {
            error "$cell: parameter joins: $second has no port $pb"
        }
        dict set names a,$pa $pa
        dict set names b,$pb $pa
    }

    load $cell -silent
    units internal
    snap internal
    if {[catch {
        set a [place $first 0 0 -name Xa]
        set b [place_beside $a $second $side -name Xb]
        set order {}
        foreach placed [list $a $b] role {a b} ports [list $ports_a $ports_b] {
            foreach port $ports {
                set name [dict get $names $role,$port]
                if {$name ni $order} {
                    lappend order $name
                }
                label_child_port $placed $port $name [expr {[lsearch $order $name] + 1}]
            }
        }
        set unit [internal_nm]
        lassign [rects_bbox [list [dict get $a box] [dict get $b box]]] x0 y0 x1 y1
        property FIXED_BBOX [list [expr {$x0 / $unit}] [expr {$y0 / $unit}] [expr {$x1 / $unit}] [expr {$y1 / $unit}]]
        save_in $magdir $cell
    } message options]} {
        catch {cellname delete $cell -noprompt}
        return -options $options "$cell: $message"
    }

    lassign [dict get $b keepout] gap rule
    set where [dict get {right "to its right" above "above it"} $side]
    file mkdir $spicedir
    set out [open [file join $spicedir $cell.spice] w]
    puts $out "* $cell: $first with $second $where, [um $gap] um apart at their keep-out ($rule)"
    puts $out "* generated by swing::placed_pair; edit the parameters, not this file"
    puts $out ".subckt $cell [join $order]"
    puts $out "Xa [join [lmap port $ports_a {dict get $names a,$port}]] $first"
    puts $out "Xb [join [lmap port $ports_b {dict get $names b,$port}]] $second"
    puts $out ".ends $cell"
    # The two cells' own subcircuits, so that the pair's schematic stands alone
    foreach child [lsort -unique [list $first $second]] {
        set in [open [file join $spicedir $child.spice]]
        puts -nonewline $out "\n[read $in]"
        close $in
    }
    close $out
    return $cell
}
