# The structure check: guard rings, dummy rows and end dummies of the built cells.
# Extraction sees neither a guard ring nor a dummy, so the check reads the geometry
# of each saved cell for rings, and the devices of Magic's extraction for dummies.
# What each cell must have follows from its line in the grid, never from the drawing
# code. The geometry and device rules are plain Tcl; loading, extraction and the
# net of a ring need Magic.

namespace eval swing {
    # Tap layers of each ring kind, under Magic's names in a .mag
    variable ring_layers {
        ptap {psubdiff psubdiffcont}
        ntap {nsubdiff nsubdiffcont}
        dnw  {nsubdiff nsubdiffcont}
    }
    variable ring_names {ptap "p-tap ring" ntap "n-well ring" dnw "n-well ring over deep n-well"}
    # Length of sky130A's lambda in nm, the unit of a .mag file without a magscale
    # line: the kit's Magic technology file writes GDS at 10 nanometres a lambda
    variable lambda_nm 10
}

# Cells of a grid file as {cell primitive parameters}, in order
proc swing::read_grid {path} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set grid {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2 || $count % 2} {
            error "$path: line $number is not a cell, a primitive and parameter pairs"
        }
        set parameters [lassign $line cell primitive]
        lappend grid [list $cell $primitive $parameters]
    }
    return $grid
}

# Paint of a saved cell as a dict layer -> {{x0 y0 x1 y1} ...} in nm, with the paint of
# its instances moved into place, so that a cell built from others reads as one
proc swing::read_mag {path} {
    return [dict get [read_layout $path] rects]
}

# A saved cell flattened through its instances: a dict of rects (as read_mag gives),
# labels (the cell's own, {text layer x0 y0 x1 y1}) and fixed (its FIXED_BBOX, the box
# that lef write gives as SIZE, or {} when it has none), all in nm. An instance's cell
# is read from the folder that its use line names, else from the parent's folder.
proc swing::read_layout {path {depth 0}} {
    if {$depth > 16} {
        error "$path: instances nest more than 16 deep"
    }
    set cell [parse_mag $path]
    set rects [dict get $cell rects]
    foreach use [dict get $cell uses] {
        lassign $use child name folder transform
        if {$folder eq ""} {
            set folder [file dirname $path]
        } elseif {[file pathtype $folder] ne "absolute"} {
            set folder [file join [file dirname $path] $folder]
        }
        set inner [read_layout [file join $folder $child.mag] [expr {$depth + 1}]]
        dict for {layer list} [dict get $inner rects] {
            foreach rect $list {
                dict lappend rects $layer [transform_rect $transform $rect]
            }
        }
    }
    return [dict create rects $rects labels [dict get $cell labels] fixed [dict get $cell fixed]]
}

# A rectangle moved by a Magic transform {a b c d e f}: x' = a x + b y + c and
# y' = d x + e y + f
proc swing::transform_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x0 y0 x1 y1
    set xs [list [expr {$a * $x0 + $b * $y0 + $c}] [expr {$a * $x1 + $b * $y1 + $c}]]
    set ys [list [expr {$d * $x0 + $e * $y0 + $f}] [expr {$d * $x1 + $e * $y1 + $f}]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# One saved cell as it stands in its file: a dict of rects (layer -> rectangles),
# uses ({cell name folder transform} each, the transform's offsets in nm), labels and
# fixed, in nm. Magic saves a cell in the coarsest unit that holds all its coordinates:
# lambda when there is no magscale line, N/D lambda under "magscale N D". A file that
# is not a whole sky130A cell, or a coordinate that is no whole number of nm, is an
# error.
proc swing::parse_mag {path} {
    variable lambda_nm
    if {![file exists $path]} {
        error "no layout at $path"
    }
    set in [open $path]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    if {[lindex $lines 0] ne "magic" || "tech sky130A" ni $lines} {
        error "$path is not a sky130A Magic cell"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "$path is cut short: it does not end with << end >>"
    }
    # nm of a file unit as the fraction numerator / denominator
    set numerator $lambda_nm
    set denominator 1
    set scaled 0
    set rects [dict create]
    set uses {}
    set labels {}
    set fixed {}
    set section ""
    set use {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        # An instance: its use line, then its timestamp, transform and box, which ends it
        if {[regexp {^use (\S+) +(\S+)(?: +(\S+))?$} $line -> child name folder]} {
            set use [list $child $name $folder]
            set transform {}
            continue
        }
        if {[llength $use]} {
            if {[regexp {^timestamp } $line]} {
                continue
            }
            if {[regexp {^transform (-?[01]) (-?[01]) (-?\d+) (-?[01]) (-?[01]) (-?\d+)$} $line -> a b c d e f]} {
                set transform [list $a $b [scaled_nm $c $numerator $denominator $path $number] \
                    $d $e [scaled_nm $f $numerator $denominator $path $number]]
                continue
            }
            if {[regexp {^box } $line] && [llength $transform]} {
                lappend uses [list {*}$use $transform]
                set use {}
                continue
            }
            error "$path: line $number: \"$line\" is no part of an instance of [lindex $use 0] (arrays are not read)"
        }
        switch -- $section {
            "" {
                if {[string match "magscale*" $line]} {
                    if {$scaled} {
                        error "$path: line $number: a second magscale line"
                    }
                    if {![regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $line -> n d]} {
                        error "$path: line $number: \"$line\" is not magscale and two whole numbers above 0"
                    }
                    set numerator [expr {$lambda_nm * $n}]
                    set denominator $d
                    set scaled 1
                } elseif {![regexp {^(magic|tech \S+|timestamp \d+)$} $line]} {
                    error "$path: line $number: unexpected header \"$line\""
                }
            }
            checkpaint - end {
            }
            labels {
                if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x0 y0 x1 y1 text]} {
                    set rect [lmap value [list $x0 $y0 $x1 $y1] {scaled_nm $value $numerator $denominator $path $number}]
                    lappend labels [list $text $layer {*}$rect]
                }
            }
            properties {
                if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                    set fixed [lmap value [list $x0 $y0 $x1 $y1] {scaled_nm $value $numerator $denominator $path $number}]
                }
            }
            default {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]
                        || $x0 >= $x1 || $y0 >= $y1} {
                    error "$path: line $number: \"$line\" is not a rectangle of $section"
                }
                dict lappend rects $section [lmap value [list $x0 $y0 $x1 $y1] {
                    scaled_nm $value $numerator $denominator $path $number
                }]
            }
        }
    }
    if {[llength $use]} {
        error "$path: the instance [lindex $use 1] of [lindex $use 0] ends without its transform and box"
    }
    return [dict create rects $rects uses $uses labels $labels fixed $fixed]
}

# A coordinate of a file in nm, where a unit is numerator / denominator nm
proc swing::scaled_nm {value numerator denominator path number} {
    set nm [expr {$value * $numerator}]
    if {$nm % $denominator} {
        error "$path: line $number: $value units of $numerator/$denominator nm is no whole number of nm"
    }
    return [expr {$nm / $denominator}]
}

# Devices of a Magic .ext file as {x y gate source drain}, the point inside the gate
proc swing::read_ext_devices {path} {
    if {![file exists $path]} {
        error "no extraction at $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {![string match "device *" $line]} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$path: line $number is not a device"
        }
        set words [lrange $line 3 end]
        lassign $words x y
        set rest [lrange $words 4 end]
        while {[llength $rest] && [string match *=* [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }
        # substrate, then name, length and attributes of gate, source and drain
        if {[llength $rest] < 10 || ![string is integer -strict $x] || ![string is integer -strict $y]} {
            error "$path: line $number: a device without a place, gate, source and drain"
        }
        lappend devices [list $x $y [lindex $rest 1] [lindex $rest 4] [lindex $rest 7]]
    }
    return $devices
}

# Finger rows: devices grouped by the height of their gate, bottom row first, and each
# row from the left
proc swing::device_rows {devices} {
    set rows [dict create]
    foreach device $devices {
        dict lappend rows [lindex $device 1] $device
    }
    set result {}
    foreach y [lsort -integer [dict keys $rows]] {
        lappend result [lsort -integer -index 0 [dict get $rows $y]]
    }
    return $result
}

# A dummy has its gate on the rail, and sits beside the rail on at least one side, so
# it is held off
proc swing::is_dummy {device rail} {
    lassign $device x y gate source drain
    return [expr {$gate eq $rail && ($source eq $rail || $drain eq $rail)}]
}

# Missing end dummies in every row, and, where rows of dummies are asked for, a
# missing dummy row at the bottom or the top
proc swing::dummy_findings {rows rail dummy_rows} {
    set findings {}
    if {[llength $rows] == 0} {
        return [list "no transistors"]
    }
    set number 0
    foreach row $rows {
        incr number
        if {![is_dummy [lindex $row 0] $rail]} {
            lappend findings "finger row $number has no end dummy on the left"
        }
        if {![is_dummy [lindex $row end] $rail]} {
            lappend findings "finger row $number has no end dummy on the right"
        }
    }
    if {$dummy_rows} {
        foreach {side row} [list bottom [lindex $rows 0] top [lindex $rows end]] {
            foreach device $row {
                if {![is_dummy $device $rail]} {
                    lappend findings "no dummy row at the $side: the $side finger row holds devices"
                    break
                }
            }
        }
        if {[llength $rows] < 3} {
            lappend findings "[llength $rows] finger rows, so no device row lies between two dummy rows"
        }
    }
    return [lsort -unique $findings]
}

# Groups of rectangles that touch along an edge or overlap, as Magic joins paint. The
# rectangles are swept from the left, so each is compared only with those that
# start before it ends.
proc swing::components {rects} {
    set rects [lsort -integer -index 0 $rects]
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] c0 d0 c1 d1
            if {$c0 > $a1} {
                break
            }
            set xo [expr {min($a1, $c1) - max($a0, $c0)}]
            set yo [expr {min($b1, $d1) - max($b0, $d0)}]
            if {($xo > 0 && $yo >= 0) || ($xo >= 0 && $yo > 0)} {
                set ri $i
                while {[lindex $parent $ri] != $ri} { set ri [lindex $parent $ri] }
                set rj $j
                while {[lindex $parent $rj] != $rj} { set rj [lindex $parent $rj] }
                if {$ri != $rj} {
                    lset parent $rj $ri
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
        dict lappend groups $root [lindex $rects $i]
    }
    return [dict values $groups]
}

# Whether the rectangles shut the point in: a flood from outside their bounding box,
# over a grid cut at every rectangle edge, must not reach the point.
proc swing::encloses {rects point} {
    lassign $point px py
    lassign [rects_bbox $rects] x0 y0 x1 y1
    if {$px <= $x0 || $px >= $x1 || $py <= $y0 || $py >= $y1} {
        return 0
    }
    set xs [list [expr {$x0 - 1}] [expr {$x1 + 1}] $px]
    set ys [list [expr {$y0 - 1}] [expr {$y1 + 1}] $py]
    foreach rect $rects {
        lassign $rect a b c d
        lappend xs $a $c
        lappend ys $b $d
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set xindex [dict create]
    set i 0
    foreach x $xs { dict set xindex $x $i; incr i }
    set yindex [dict create]
    set i 0
    foreach y $ys { dict set yindex $y $i; incr i }

    # Cells of the cut grid, blocked where a rectangle covers them
    set blocked [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $rects {
        lassign $rect a b c d
        for {set i [dict get $xindex $a]} {$i < [dict get $xindex $c]} {incr i} {
            for {set j [dict get $yindex $b]} {$j < [dict get $yindex $d]} {incr j} {
                lset blocked [expr {$j * $nx + $i}] 1
            }
        }
    }

    # The cell just above and right of the point, which is free when nothing covers it
    set target [expr {[dict get $yindex $py] * $nx + [dict get $xindex $px]}]
    if {[lindex $blocked $target]} {
        return 0
    }
    set seen $blocked
    set queue [list 0]
    lset seen 0 1
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            if {$cell == $target} {
                return 0
            }
            set i [expr {$cell % $nx}]
            set j [expr {$cell / $nx}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                    continue
                }
                set index [expr {$b * $nx + $a}]
                if {![lindex $seen $index]} {
                    lset seen $index 1
                    lappend next $index
                }
            }
        }
        set queue $next
    }
    return 1
}

# The ring around a point among the tap rectangles: {closed RECTS}, {open RECTS} for a
# group whose bounding box surrounds the point but lets it out, or {missing {}}
proc swing::find_ring {rects point} {
    lassign $point px py
    set open {}
    foreach group [components $rects] {
        lassign [rects_bbox $group] x0 y0 x1 y1
        if {$px <= $x0 || $px >= $x1 || $py <= $y0 || $py >= $y1} {
            continue
        }
        if {[encloses $group $point]} {
            return [list closed $group]
        }
        set open $group
    }
    if {$open ne ""} {
        return [list open $open]
    }
    return {missing {}}
}

# The net that a cell's dummies sit on: S, or in an array the rail that the grid
# names, else the first source net it names
proc swing::dummy_rail {primitive parameters} {
    if {$primitive in {mirror_array cascode_array}} {
        foreach key {rail sources} {
            if {[dict exists $parameters $key] && [llength [dict get $parameters $key]]} {
                return [lindex [dict get $parameters $key] 0]
            }
        }
    }
    return S
}

# What a cell of the grid must carry: {ring net dummy_rows end_dummies}
proc swing::structure_rules {cell primitive parameters} {
    switch -- $primitive {
        pair - cascode_stack {
            return {none {} 0 1}
        }
        mirror_array - cascode_array - device_row {
            set name [dict get {mirror_array "mirror array" cascode_array "array of cascode stacks" device_row "device row"} $primitive]
            if {![dict exists $parameters ring]} {
                error "$cell: the grid gives no ring for the $name"
            }
            set ring [dict get $parameters ring]
            set net [expr {$ring eq "dnw" ? "NW" : "B"}]
            return [list $ring $net [expr {$primitive ne "device_row"}] 1]
        }
        mos_decap {
            if {![dict exists $parameters type]} {
                error "$cell: the grid gives no type for the MOS decap"
            }
            set type [dict get $parameters type]
            if {$type ni {n p}} {
                error "$cell: the grid gives the MOS decap type $type, not n or p"
            }
            return [dict get {n {ptap VSS 0 0} p {ntap VDD 0 0}} $type]
        }
        resistor_array {
            return {ptap B 0 0}
        }
        mim_decap {
            return {none {} 0 0}
        }
        placed_pair {
            # Two grid cells side by side, each checked on its own line of the grid
            return {none {} 0 0}
        }
        guard_ring {
            foreach key {kind net} {
                if {![dict exists $parameters $key]} {
                    error "$cell: the grid gives no $key for the guard ring"
                }
            }
            return [list [dict get $parameters kind] [dict get $parameters net] 0 0]
        }
        default {
            error "$cell: the structure check has no rules for the primitive $primitive"
        }
    }
}

# Layers of a cell's paint that lie below metal 3 or are no part of a MiM decap
proc swing::low_layers {rects} {
    set low {}
    foreach layer [dict keys $rects] {
        if {$layer ni {metal3 mimcap mimcapcontact metal4}} {
            lappend low $layer
        }
    }
    return [lsort $low]
}

# Labels on the net of the paint at a point in nm, through every conducting layer. The
# box is one internal unit of the session as it stands now, which loading a finer
# cell changes.
proc swing::net_labels {x y} {
    select clear
    set unit [internal_nm]
    box_nm $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    select net
    set labels [lsort -unique [lmap label [lindex [what -list] 1] {lindex $label 0}]]
    select clear
    return $labels
}

# Findings of one built cell, each a sentence without the cell's name
proc swing::check_cell {cell primitive parameters mag_dir work_dir} {
    variable ring_layers
    variable ring_names
    lassign [structure_rules $cell $primitive $parameters] ring net dummy_rows end_dummies
    set rects [read_mag [file join $mag_dir $cell.mag]]
    set findings {}

    # Transistors from Magic's extraction
    load [file join $mag_dir $cell] -silent
    units internal
    snap internal
    if {$end_dummies} {
        file mkdir $work_dir
        extract path $work_dir
        extract no all
        extract all
        set devices [read_ext_devices [file join $work_dir $cell.ext]]
        lappend findings {*}[dummy_findings [device_rows $devices] [dummy_rail $primitive $parameters] $dummy_rows]
    }

    # A decap is placed over device arrays, so it may hold nothing below metal 3
    if {$primitive eq "mim_decap"} {
        set low [low_layers $rects]
        if {[llength $low]} {
            lappend findings "paint below metal 3 ([join $low {, }]), so it cannot sit over device arrays"
        }
    }

    # The ring must shut in a channel, which no tap covers, or the middle of a ring cell
    if {$ring ne "none"} {
        set gates {}
        foreach layer {nmos pmos} {
            if {[dict exists $rects $layer]} {
                lappend gates {*}[dict get $rects $layer]
            }
        }
        if {[llength $gates]} {
            lassign [lindex $gates 0] x0 y0 x1 y1
            set inside "the devices"
        } else {
            lassign [rects_bbox [concat {*}[dict values $rects]]] x0 y0 x1 y1
            set inside "the middle of the cell"
        }
        set point [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        set taps {}
        foreach layer [dict get $ring_layers $ring] {
            if {[dict exists $rects $layer]} {
                lappend taps {*}[dict get $rects $layer]
            }
        }
        set name [dict get $ring_names $ring]
        lassign [find_ring $taps $point] state group
        switch -- $state {
            missing {
                lappend findings "no $name around $inside"
            }
            open {
                lappend findings "the $name is open: it does not close around $inside"
            }
            closed {
                lassign [lindex $group 0] x y
                set labels [net_labels $x $y]
                if {$net ni $labels} {
                    set on [expr {[llength $labels] ? "on [join $labels {, }]" : "on no labelled net"}]
                    lappend findings "the $name is $on, not on $net"
                }
            }
        }
        if {$ring eq "dnw"} {
            set covered 0
            if {[dict exists $rects dnwell]} {
                lassign $point px py
                foreach rect [dict get $rects dnwell] {
                    lassign $rect a b c d
                    if {$px > $a && $px < $c && $py > $b && $py < $d} {
                        set covered 1
                    }
                }
            }
            if {!$covered} {
                lappend findings "no deep n-well under the inside of the ring"
            }
        }
    }
    return $findings
}

# Every cell of a grid, each finding as "CELL: sentence". A cell that cannot be read,
# loaded or extracted is a finding of its own.
proc swing::check_structure {grid mag_dir work_dir} {
    set findings {}
    foreach entry $grid {
        lassign $entry cell primitive parameters
        if {[catch {check_cell $cell $primitive $parameters $mag_dir [file join $work_dir $cell]} found]} {
            set found [string map [list "$cell: " ""] $found]
            lappend findings "$cell: cannot be checked: $found"
            continue
        }
        foreach finding $found {
            lappend findings "$cell: $finding"
        }
    }
    return $findings
}
