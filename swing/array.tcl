# Common-centroid mirror arrays. The placement is planned in plain Tcl as a grid of
# units, each unit two fingers of one device around a shared drain, and every unit
# has a twin of the same device at the point reflected through the array's centre,
# so each device's centroid sits on the centre. The rows are finger rows of the
# primitive core, stacked between a dummy row below and above, and joined by one
# metal 2 trunk a net.

# Units of each device, with the fingers of a ratio-1 device given
proc swing::array_units {cell ratio fingers} {
    if {$fingers < 2 || $fingers % 2} {
        error "$cell: parameter fingers: $fingers is odd, and a unit is two fingers around a shared drain"
    }
    return [lmap part $ratio {expr {$part * $fingers / 2}}]
}

# Place the units of each device (devices counted from 1) on a grid of rows. The
# result is a list of rows, bottom first, each a list of devices from the left.
# Units are dealt in twin pairs, column by column, each pair to the device furthest
# behind its share, so that every device spreads along the rows and over them. A
# device with an odd number of units needs the one place that is its own twin, the
# centre of an odd grid; a ratio that cannot be placed that way is an error.
proc swing::array_pattern {cell units rows} {
    set total [tcl::mathop::+ {*}$units]
    if {$rows < 1 || $total % $rows} {
        error "$cell: parameter rows: $total units do not fill $rows rows evenly"
    }
    set columns [expr {$total / $rows}]
    set centre [expr {$rows % 2 && $columns % 2}]

    set odd {}
    set device 0
    foreach count $units {
        incr device
        if {$count % 2} {
            lappend odd $device
        }
    }
    if {[llength $odd] > $centre} {
        set where [expr {$centre ? "one centre place" : "no centre place"}]
        error "$cell: parameter ratio: devices [join $odd {, }] have an odd number of units, and a grid of $rows by $columns units has $where, so they cannot be placed common-centroid"
    }

    # Twin pairs, column by column
    set slots {}
    for {set j 0} {$j < $columns} {incr j} {
        for {set i 0} {$i < $rows} {incr i} {
            set twin [list [expr {$rows - 1 - $i}] [expr {$columns - 1 - $j}]]
            if {[list $i $j] eq $twin} {
                continue
            }
            if {$i < [lindex $twin 0] || ($i == [lindex $twin 0] && $j < [lindex $twin 1])} {
                lappend slots [list $i $j {*}$twin]
            }
        }
    }

    set pairs [lmap count $units {expr {$count / 2}}]
    set dealt [lmap count $units {expr {0}}]
    set share [llength $slots]
    set grid [lrepeat $rows [lrepeat $columns 0]]
    set step 0
    foreach slot $slots {
        incr step
        set best -1
        set behind 0.0
        for {set k 0} {$k < [llength $units]} {incr k} {
            set left [expr {[lindex $pairs $k] - [lindex $dealt $k]}]
            if {$left <= 0} {
                continue
            }
            set lag [expr {double($step) * [lindex $pairs $k] / $share - [lindex $dealt $k]}]
            if {$best < 0 || $lag > $behind + 1e-9} {
                set best $k
                set behind $lag
            }
        }
        lset dealt $best [expr {[lindex $dealt $best] + 1}]
        lassign $slot i j ti tj
        lset grid $i $j [expr {$best + 1}]
        lset grid $ti $tj [expr {$best + 1}]
    }
    if {$centre} {
        lset grid [expr {$rows / 2}] [expr {$columns / 2}] [lindex $odd 0]
    }
    return $grid
}

# Offset of each device's mean finger centre from the centre of all its fingers'
# array, in nm: centres maps device -> {{x y} ...}. The worst device over the limit
# stops the cell.
proc swing::check_centroids {cell centres limit} {
    set xs {}
    set ys {}
    dict for {device points} $centres {
        foreach point $points {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
    }
    if {[llength $xs] == 0} {
        error "$cell: no fingers to take centroids of"
    }
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set offsets [dict create]
    set worst ""
    set largest -1.0
    dict for {device points} $centres {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set dx [expr {$sx / [llength $points] - $cx}]
        set dy [expr {$sy / [llength $points] - $cy}]
        dict set offsets $device [list $dx $dy]
        set far [expr {max(abs($dx), abs($dy))}]
        if {$far > $largest} {
            set largest $far
            set worst $device
        }
    }
    if {$largest > $limit} {
        lassign [dict get $offsets $worst] dx dy
        error "$cell: the centroid of $worst lies [format %.0f $dx] nm, [format %.0f $dy] nm from the array's centre, over the half finger pitch of $limit nm"
    }
    return $offsets
}

proc swing::move_shapes {shapes dy} {
    return [lmap shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        list $layer $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}]
    }]
}

# A vertical metal 2 trunk at x over metal 1 buses {x0 y0 x1 y1}, with a via on each
# bus. The trunk itself comes last.
proc swing::trunk {x buses} {
    set via [expr {[rulenm via.1a] + 2 * [rulenm via.4a]}]
    set shapes {}
    set ys {}
    foreach bus $buses {
        lassign $bus a b c d
        set yc [expr {($b + $d) / 2}]
        set y0 [expr {$yc - $via / 2}]
        set y1 [expr {$yc + $via / 2}]
        lappend shapes [list via1 $x $y0 [expr {$x + $via}] $y1]

        # A bus of one gate pad is narrower than via.5a needs on either side, so
        # every via gets metal 1 of its own that reaches that far left and right
        set wider [expr {[rulenm via.5a] - [rulenm via.4a]}]
        lappend shapes [list m1 [expr {$x - $wider}] $y0 [expr {$x + $via + $wider}] $y1]
        lappend ys $yc
    }
    set extend [expr {$via / 2 + [rulenm m2.5] - [rulenm m2.4]}]
    lappend shapes [list m2 $x [expr {[tcl::mathfunc::min {*}$ys] - $extend}] \
        [expr {$x + $via}] [expr {[tcl::mathfunc::max {*}$ys] + $extend}]]
    return $shapes
}

# Metal 1 from each end of every bus {x0 y0 x1 y1} out to a planned guard ring
proc swing::ring_ties {guard buses} {
    lassign [dict get $guard metal] left - right
    set shapes {}
    foreach bus $buses {
        lassign $bus a b c d
        lappend shapes [list m1 $left $b $a $d] [list m1 $c $b $right $d]
    }
    return $shapes
}

# A common-centroid array of devices M1, M2, ... in the given finger ratio, each with
# its own drain and gate port and a shared source S. Dummy fingers end every row, a
# dummy row lies below and above, and an optional guard ring surrounds the whole.
proc swing::plan_mirror_array {cell args} {
    set p [parse_params $cell {
        {type     enum  {n p}}
        {ratio    ratio {2 8}}
        {fingers  int   {2 64}}
        {finger_w um    {wmin 10}}
        {l        um    {lmin 20}}
        {rows     int   {1 8}}
        {ring     enum  {none ptap ntap dnw}}
    } $args]
    dict with p {}
    set rings [dict create n {none ptap dnw} p {none ntap}]
    if {$ring ni [dict get $rings $type]} {
        error "$cell: parameter ring: a $type array takes [join [dict get $rings $type] {, }], not $ring"
    }
    set units [array_units $cell $ratio $fingers]
    set count [expr {2 * [tcl::mathop::+ {*}$units]}]
    if {$count > 512} {
        error "$cell: parameter ratio: [join $ratio :] at $fingers fingers makes $count fingers, over the greatest allowed, 512"
    }
    set pattern [array_pattern $cell $units $rows]

    set devices [llength $ratio]
    set terminals {}
    set gates {}
    set drains {}
    set gatenets {}
    for {set k 1} {$k <= $devices} {incr k} {
        dict set terminals M$k [list D$k S]
        dict set gates M$k [list G$k top]
        lappend drains D$k
        lappend gatenets G$k
    }
    set model [device $type model]

    # Rows, bottom first: a dummy row, the device rows, a dummy row
    set plans {}
    set width 0
    foreach line $pattern {
        set sequence {}
        foreach k $line {
            lappend sequence M$k M$k
        }
        set regions [region_nets $sequence $terminals]
        lassign [add_dummies $sequence $regions S 1] sequence regions
        set width [llength $sequence]
        lappend plans [plan_row [dict create \
            cell $cell type $type l $l w $finger_w \
            sequence $sequence regions $regions terminals $terminals \
            gates $gates bottom {S} top [concat $drains $gatenets] \
            body B rail S risers 1 fullbus 1 well 0]]
    }
    set dummy [plan_row [dict create \
        cell $cell type $type l $l w $finger_w \
        sequence [lrepeat $width DUM] regions [lrepeat [expr {$width + 1}] S] \
        terminals {} gates {} bottom {S} top {} \
        body B rail S fullbus 1 well 0]]
    set plans [list $dummy {*}$plans $dummy]

    # Stack the rows, li spacing apart. A device row without the last devices lacks
    # their top buses, so every device row takes the tallest one's height to keep
    # the row pitch even.
    set tallest [tcl::mathfunc::max {*}[lmap plan [lrange $plans 1 end-1] {lindex [dict get $plan bbox] 3}]]
    set gap [rulenm li.3]
    set shapes {}
    set buses {}
    set centres [dict create]
    set top {}
    set row 0
    foreach plan $plans {
        set inner [expr {$row > 0 && $row < [llength $plans] - 1}]
        lassign [dict get $plan bbox] x0 y0 x1 y1
        if {$inner} {
            set y1 $tallest
        }
        set dy [expr {$top eq "" ? -$y0 : $top + $gap - $y0}]
        set top [expr {$y1 + $dy}]
        lappend shapes {*}[move_shapes [dict get $plan shapes] $dy]
        foreach label [dict get $plan labels] {
            lassign $label net layer a b c d
            dict lappend buses $net [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
        }
        if {$inner} {
            set yc [expr {$dy + [nm $finger_w] / 2.0}]
            foreach finger [dict get $plan fingers] span [dict get $plan gatex] {
                set device [lindex $finger 0]
                if {$device ne "DUM"} {
                    dict lappend centres $device [list [expr {[tcl::mathop::+ {*}$span] / 2.0}] $yc]
                }
            }
        }
        incr row
    }
    set pitch [expr {[nm $l] + [lindex [dict get [lindex $plans 1] gatex] 1 0] - [lindex [dict get [lindex $plans 1] gatex] 0 1]}]
    check_centroids $cell $centres [expr {$pitch / 2.0}]
    set length [lindex [dict get [lindex $plans 0] bbox] 2]

    # One n-well over every p row and its taps
    if {$type eq "p"} {
        set wells {}
        foreach shape $shapes {
            if {[lindex $shape 0] in {pdiff nsd}} {
                lappend wells $shape
            }
        }
        lassign [bbox_of $wells] x0 y0 x1 y1
        set enclosure [rulenm difftap.8]
        lappend shapes [list nwell [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] \
            [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}]]
    }

    # Metal 2 trunks, one a net, side by side about the middle of the rows
    set nets [concat $drains $gatenets S B]
    set via [expr {[rulenm via.1a] + 2 * [rulenm via.4a]}]
    set trunkpitch [expr {$via + [rulenm m2.2]}]
    set span [expr {[llength $nets] * $trunkpitch - [rulenm m2.2]}]
    set margin [expr {[rulenm via.5a] - [rulenm via.4a]}]
    if {$span + 2 * $margin > $length} {
        error "$cell: the [llength $nets] trunks need [expr {$span / 1000.0}] um, and the rows are only [expr {$length / 1000.0}] um long"
    }
    set x [expr {(($length - $span) / 2 / 5) * 5}]
    set labels {}
    foreach net $nets {
        set trunk [trunk $x [dict get $buses $net]]
        lappend shapes {*}$trunk
        lappend labels [list $net {*}[lindex $trunk end]]
        incr x $trunkpitch
    }

    # Guard ring, tied to the row taps on metal 1 when it is on the body
    set ports [concat $drains $gatenets S B]
    if {$ring ne "none"} {
        set options {}
        if {$ring eq "ntap"} {
            set options {-well_inside 1}
        }
        if {$ring eq "dnw"} {
            set ringnet NW
            lappend ports NW
        } else {
            set ringnet B
        }
        set guard [ring_plan $ring [bbox_of $shapes] $ringnet {*}$options]
        lappend shapes {*}[dict get $guard shapes]
        lappend labels {*}[dict get $guard labels]
        if {$ringnet eq "B"} {
            lappend shapes {*}[ring_ties $guard [dict get $buses B]]
        }
    }

    # One instance a device, and the dummies as one shorted device
    set W [nm $finger_w]
    set L [nm $l]
    set list {}
    set k 0
    foreach part $ratio {
        incr k
        set nf [expr {$part * $fingers}]
        lappend list [list XM$k D$k G$k S B $type [expr {$W * $nf}] $L $nf]
    }
    set dummies [expr {2 * $width + 2 * [llength $pattern]}]
    lappend list [list XDUM S S S B $type [expr {$W * $dummies}] $L $dummies]

    set ringabout [dict get {none "no guard ring" ptap "a p-tap ring" ntap "an n-well ring" dnw "an n-well ring over deep n-well"} $ring]
    return [dict create cell $cell type $type l $l w $finger_w \
        shapes $shapes labels $labels ports $ports devices $list \
        pattern $pattern centres $centres bbox [bbox_of $shapes] \
        about "common-centroid [join $ratio :] array of $model, $fingers fingers of $finger_w um at L $l um for each part of the ratio, $rows rows, $ringabout" \
        generator "swing::mirror_array"]
}

proc swing::mirror_array {cell args} {
    return [build [plan_mirror_array $cell {*}$args]]
}
