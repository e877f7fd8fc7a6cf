# Painting a planned cell in Magic, and its LEF abstract

namespace eval swing {
    # Lower layers first, so that a contact lands on what it joins
    variable paint_order {dnwell nwell ndiff pdiff psd nsd poly xres li ndc pdc psc nsc pc xpc m1 mcon m2 via1 m3 mimcap m4 mimcc}
    # Magic's names of the layers a label may sit on
    variable label_layers {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}
}

proc swing::in_magic {} {
    return [expr {[info commands ::magic::paint] ne "" || [namespace which -command paint] ne ""}]
}

# nm of Magic's internal unit as the session stands: the kit's grid (5 nm) under its
# magicrc, lambda (10 nm) in a session that has loaded only the technology, and it
# becomes finer as finer cells are loaded
proc swing::internal_nm {} {
    set nm [expr {[cif scale out] * 1000.0}]
    set unit [expr {int(round($nm))}]
    if {$unit < 1 || abs($nm - $unit) > 1e-3} {
        error "swing: Magic's internal unit of $nm nm is no whole number of nm"
    }
    return $unit
}

# Set the box in nm. A coordinate off the internal grid is an error in the plan,
# never rounded here.
proc swing::box_nm {x0 y0 x1 y1} {
    set unit [internal_nm]
    set values {}
    foreach value [list $x0 $y0 $x1 $y1] {
        if {$value % $unit} {
            error "swing: coordinate $value nm is off the $unit nm grid"
        }
        lappend values [expr {$value / $unit}]
    }
    box values {*}$values
}

# Paint the plan into a new cell and save it as DIR/CELL.mag. A cell of that name
# already in memory, or on Magic's search path, would be merged with the new one,
# so either stops the build.
proc swing::draw {plan dir} {
    variable paint_order
    set cell [dict get $plan cell]
    if {![in_magic]} {
        error "$cell: drawing needs Magic (run the build under magic -dnull -noconsole)"
    }
    if {$cell in [cellname list allcells]} {
        error "$cell: a cell of this name is already loaded"
    }
    file mkdir $dir
    foreach folder [list [pwd] {*}[path search]] {
        if {[file exists [file join $folder $cell.mag]]} {
            error "$cell: a cell of this name already lies in $folder"
        }
    }
    load $cell -silent
    units internal
    snap internal

    set shapes [dict get $plan shapes]
    foreach layer $paint_order {
        foreach shape $shapes {
            lassign $shape kind x0 y0 x1 y1
            if {$kind eq $layer} {
                box_nm $x0 $y0 $x1 $y1
                paint $layer
            }
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni $paint_order} {
            error "$cell: no paint rule for layer [lindex $shape 0]"
        }
    }

    # A port labelled on several pieces of metal is one port with several pins
    variable label_layers
    set index 0
    foreach port [dict get $plan ports] {
        incr index
        set found 0
        foreach label [dict get $plan labels] {
            lassign $label net layer x0 y0 x1 y1
            if {$net ne $port} {
                continue
            }
            if {![dict exists $label_layers $layer]} {
                error "$cell: port $port is labelled on $layer, which is no metal"
            }
            box_nm $x0 $y0 $x1 $y1
            label $net c [dict get $label_layers $layer]
            port make $index
            set found 1
        }
        if {!$found} {
            error "$cell: port $port has no metal to carry its label"
        }
    }

    # The abutment box, which lef write gives as SIZE, is the box of the GDS, because
    # Magic's GDS grows implants past the drawn shapes. Tcl's integer division floors,
    # so the box is rounded outward to the internal unit.
    set unit [internal_nm]
    lassign [footprint $shapes] x0 y0 x1 y1
    set fixed [list [expr {$x0 / $unit}] [expr {$y0 / $unit}] \
        [expr {($x1 + $unit - 1) / $unit}] [expr {($y1 + $unit - 1) / $unit}]]
    property FIXED_BBOX $fixed
    if {[property FIXED_BBOX] ne $fixed} {
        error "$cell: Magic holds the abutment box as [property FIXED_BBOX], not $fixed"
    }

    save_in $dir $cell
    return [file join $dir $cell.mag]
}

# Save the edit cell as DIR/CELL.mag. save with a path renames the cell, so it is
# saved from inside the folder.
proc swing::save_in {dir cell} {
    select top cell
    set here [pwd]
    cd $dir
    set failed [catch {save $cell} message options]
    cd $here
    if {$failed} {
        return -options $options $message
    }
}

proc swing::write_lef {cell dir generator} {
    file mkdir $dir
    load $cell -silent
    set path [file join $dir $cell.lef]
    # Plain lef write: under -hide Magic 8.3.629 reads uninitialised memory in
    # lefWriteMacro and can crash at random, so pins and obstructions go layer by layer.
    lef write $path
    set in [open $path]
    set text [read $in]
    close $in
    # Magic opens a cell read-only when another session holds its file, and lef write
    # then leaves out the header, because such a cell is not the edit root. Turning
    # the file locks off instead reads uninitialised memory in dbReadOpen (Magic
    # 8.3.629, under valgrind), so the writer stops.
    if {![regexp {^VERSION 5\.7 ;\n} $text]} {
        file delete $path
        error "$cell: Magic wrote its LEF without the header, because the cell is not the edit root (as when another session holds its file)"
    }
    set out [open $path w]
    puts -nonewline $out "# $cell: generated by $generator with Magic lef write; do not edit\n$text"
    close $out
    return $path
}
