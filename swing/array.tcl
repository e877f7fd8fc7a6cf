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

# Net names given one a device, or the default names PREFIX1, PREFIX2, ...
proc swing::device_nets {cell name given count prefix} {
    if {![llength $given]} {
        set nets {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend nets $prefix$k
        }
        return $nets
    }
    if {[llength $given] != $count} {
        error "$cell: parameter $name: [llength $given] nets for $count devices"
    }
    return $given
}

proc swing::unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

# Rings that each device type may stand in
proc swing::array_ring {cell type ring} {
    set rings [dict create n {none ptap dnw} p {none ntap}]
    if {$ring ni [dict get $rings $type]} {
        error "$cell: parameter ring: a $type array takes [join [dict get $rings $type] {, }], not $ring"
    }
}

# The rows of units as finger sequences. Where two neighbouring units of any row end
# and start on different nets, every row gets a diffusion break there, so the rows
# keep one x plan and the twins of the common centroid stay in place.
proc swing::unit_rows {pattern units} {
    set columns [llength [lindex $pattern 0]]
    set breaks {}
    for {set j 1} {$j < $columns} {incr j} {
        foreach line $pattern {
            set left [lindex $units [expr {[lindex $line [expr {$j - 1}]] - 1}] 1 end]
            set right [lindex $units [expr {[lindex $line $j] - 1}] 1 0]
            if {$left ne $right} {
                lappend breaks $j
                break
            }
        }
    }
    set rows {}
    foreach line $pattern {
        set sequence {}
        set regions {}
        set j 0
        foreach k $line {
            lassign [lindex $units [expr {$k - 1}]] fingers nets
            if {$j == 0} {
                set sequence $fingers
                set regions $nets
            } elseif {$j in $breaks} {
                lappend sequence | {*}$fingers
                lappend regions {*}$nets
            } else {
                lappend sequence {*}$fingers
                lappend regions {*}[lrange $nets 1 end]
            }
            incr j
        }
        lappend rows [list $sequence $regions]
    }
    return [list $rows $breaks]
}

# Plan a common-centroid array of units. The spec dict holds:
#   cell type l w rows ring     as for the mirror array
#   units                      one {fingers regions} a placed device, a unit's fingers
#                              and the nets of its regions, sources at both ends
#   counts                     units of each placed device
#   terminals gates            finger device -> {drain source}, -> {gate side}
#   bottom top                 region and gate nets on the buses below and above
#   rail                       the dummies' net, which is on a bottom bus
# Dummy fingers end every row, a dummy row lies below and above, one metal 2 trunk
# joins each net, and an optional guard ring surrounds the whole. The result adds
# shapes, labels, ports, centres, pattern and breaks.
proc swing::plan_unit_array {spec} {
    dict with spec {}
    array_ring $cell $type $ring
    set pattern [array_pattern $cell $counts $rows]
    lassign [unit_rows $pattern $units] lines breaks

    # Rows, bottom first: a dummy row, the device rows, a dummy row
    set plans {}
    set width 0
    foreach line $lines {
        lassign $line sequence regions
        # Only the nets of a row's own devices get a bus above it
        set here $regions
        foreach device $sequence {
            if {$device ne "|"} {
                lappend here [lindex [dict get $gates $device] 0]
            }
        }
        set above [lmap net $top {expr {$net in $here ? $net : [continue]}}]
        lassign [add_dummies $sequence $regions $rail 1] sequence regions
        set width [llength $sequence]
        lappend plans [plan_row [dict create \
            cell $cell type $type l $l w $w \
            sequence $sequence regions $regions terminals $terminals \
            gates $gates bottom $bottom top $above \
            body B rail $rail risers 1 fullbus 1 well 0]]
    }
    # The dummy row breaks where the device rows do
    set sequence {}
    set regions [list $rail]
    foreach item [dict get [lindex $plans 0] sequence] {
        if {$item eq "|"} {
            lappend sequence |
        } else {
            lappend sequence DUM
        }
        lappend regions $rail
    }
    set dummy [plan_row [dict create \
        cell $cell type $type l $l w $w \
        sequence $sequence regions $regions \
        terminals {} gates {} bottom [list $rail] top {} \
        body B rail $rail fullbus 1 well 0]]
    set plans [list $dummy {*}$plans $dummy]

    # Stack the rows, li spacing apart. A device row without some devices lacks their
    # buses, so every device row takes the lowest bottom and the tallest top of them
    # all to keep the row pitch even.
    set lowest [tcl::mathfunc::min {*}[lmap plan [lrange $plans 1 end-1] {lindex [dict get $plan bbox] 1}]]
    set tallest [tcl::mathfunc::max {*}[lmap plan [lrange $plans 1 end-1] {lindex [dict get $plan bbox] 3}]]
    set gap [rulenm li.3]
    set shapes {}
    set buses {}
    set centres [dict create]
    set dummies [dict create]
    set top_y {}
    set row 0
    foreach plan $plans {
        set inner [expr {$row > 0 && $row < [llength $plans] - 1}]
        lassign [dict get $plan bbox] x0 y0 x1 y1
        if {$inner} {
            set y0 $lowest
            set y1 $tallest
        }
        set dy [expr {$top_y eq "" ? -$y0 : $top_y + $gap - $y0}]
        set top_y [expr {$y1 + $dy}]
        lappend shapes {*}[move_shapes [dict get $plan shapes] $dy]
        foreach label [dict get $plan labels] {
            lassign $label net layer a b c d
            dict lappend buses $net [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
        }
        foreach finger [dict get $plan fingers] span [dict get $plan gatex] {
            lassign $finger device left right
            if {$device eq "DUM"} {
                set other [expr {$left eq $rail ? $right : $left}]
                dict incr dummies $other
            } elseif {$inner} {
                set yc [expr {$dy + [nm $w] / 2.0}]
                dict lappend centres $device [list [expr {[tcl::mathop::+ {*}$span] / 2.0}] $yc]
            }
        }
        incr row
    }
    set gatex [dict get [lindex $plans 1] gatex]
    set pitch [expr {[nm $l] + [lindex $gatex 1 0] - [lindex $gatex 0 1]}]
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
    set nets [concat $top $bottom B]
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
    set ports $nets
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

    # One instance a device. The dummies on the rail alone are one shorted device,
    # and those beside another net one device for each such net.
    set W [nm $w]
    set L [nm $l]
    set count [dict create]
    foreach line $lines {
        foreach item [lindex $line 0] {
            if {$item ne "|"} {
                dict incr count $item
            }
        }
    }
    set list {}
    dict for {device pins} $terminals {
        lassign $pins drain source
        set nf [dict get $count $device]
        lappend list [list X$device $drain [lindex [dict get $gates $device] 0] $source B $type [expr {$W * $nf}] $L $nf]
    }
    set shorted [dict get $dummies $rail]
    lappend list [list XDUM $rail $rail $rail B $type [expr {$W * $shorted}] $L $shorted]
    dict for {net number} $dummies {
        if {$net ne $rail} {
            lappend list [list XDUM_$net $net $rail $rail B $type [expr {$W * $number}] $L $number]
        }
    }

    dict set spec shapes $shapes
    dict set spec labels $labels
    dict set spec ports $ports
    dict set spec devices $list
    dict set spec pattern $pattern
    dict set spec breaks $breaks
    dict set spec centres $centres
    dict set spec bbox [bbox_of $shapes]
    dict set spec ringabout [dict get {none "no guard ring" ptap "a p-tap ring" ntap "an n-well ring" dnw "an n-well ring over deep n-well"} $ring]
    return $spec
}

# Source nets a device, S for all when none are named, and the dummies' rail, the
# first source net when none is named
proc swing::array_sources {cell sources rail devices} {
    if {[llength $sources]} {
        set sources [device_nets $cell sources $sources $devices S]
    } else {
        set sources [lrepeat $devices S]
    }
    if {[llength $rail] > 1} {
        error "$cell: parameter rail: one net, not [llength $rail]"
    }
    if {![llength $rail]} {
        set rail [lindex $sources 0]
    }
    return [list $sources $rail]
}

# Words on the source nets and breaks of a planned array, for its description
proc swing::sources_about {plan sources} {
    set nets [llength [unique $sources]]
    if {$nets < 2} {
        return ""
    }
    set breaks [llength [dict get $plan breaks]]
    if {!$breaks} {
        return ", $nets source nets, no diffusion break"
    }
    return ", $nets source nets, $breaks diffusion [expr {$breaks == 1 ? "break" : "breaks"}] a row"
}

# Sources and drains of an array: the source nets go on buses below the rows, and
# every other net above them, since a bus serves one side
proc swing::array_buses {cell sources rail top} {
    if {$rail in $top} {
        error "$cell: parameter rail: $rail is a drain or gate net, and the dummies' rail must be a source net or a net of its own"
    }
    set bottom {}
    foreach net [concat $sources [list $rail]] {
        if {$net ni $top && $net ni $bottom} {
            lappend bottom $net
        }
    }
    foreach net {B NW} {
        if {$net in [concat $top $bottom]} {
            error "$cell: the net $net is the array's [expr {$net eq "B" ? "body" : "deep n-well"}], and no device may take it"
        }
    }
    return $bottom
}

# A common-centroid array of devices M1, M2, ... in the given finger ratio. Each device
# has its own drain and gate and all share the source S, unless drains, gates or
# sources name a net for each device: devices with one gate net share a gate bus, and
# devices of different source nets stand on diffusions parted by a break. The dummies
# sit on rail, the first source net unless named.
proc swing::plan_mirror_array {cell args} {
    set p [parse_params $cell {
        {type     enum  {n p}}
        {ratio    ratio {2 8}}
        {fingers  int   {2 64}}
        {finger_w um    {wmin 10}}
        {l        um    {lmin 20}}
        {rows     int   {1 8}}
        {ring     enum  {none ptap ntap dnw}}
        {drains   names {} {}}
        {gates    names {} {}}
        {sources  names {} {}}
        {rail     names {} {}}
    } $args]
    dict with p {}
    set devices [llength $ratio]
    set counts [array_units $cell $ratio $fingers]
    set total [expr {2 * [tcl::mathop::+ {*}$counts]}]
    if {$total > 512} {
        error "$cell: parameter ratio: [join $ratio :] at $fingers fingers makes $total fingers, over the greatest allowed, 512"
    }
    set drains [device_nets $cell drains $drains $devices D]
    set gatenets [device_nets $cell gates $gates $devices G]
    lassign [array_sources $cell $sources $rail $devices] sources rail
    set top [unique [concat $drains $gatenets]]
    foreach net $sources drain $drains {
        if {$net eq $drain} {
            error "$cell: parameter sources: a device has $net as both drain and source"
        }
    }
    set bottom [array_buses $cell $sources $rail $top]

    set terminals {}
    set gatemap {}
    set units {}
    for {set k 1} {$k <= $devices} {incr k} {
        set source [lindex $sources $k-1]
        dict set terminals M$k [list [lindex $drains $k-1] $source]
        dict set gatemap M$k [list [lindex $gatenets $k-1] top]
        lappend units [list [list M$k M$k] [list $source [lindex $drains $k-1] $source]]
    }
    set plan [plan_unit_array [dict create cell $cell type $type l $l w $finger_w \
        rows $rows ring $ring units $units counts $counts \
        terminals $terminals gates $gatemap bottom $bottom top $top rail $rail]]

    set model [device $type model]
    set shared [sources_about $plan $sources]
    dict set plan about "common-centroid [join $ratio :] array of $model, $fingers fingers of $finger_w um at L $l um for each part of the ratio, $rows rows$shared, [dict get $plan ringabout]"
    dict set plan generator "swing::mirror_array"
    return $plan
}

proc swing::mirror_array {cell args} {
    return [build [plan_mirror_array $cell {*}$args]]
}

# A common-centroid array of cascode stacks. Stack k is a mirror device Mk, whose
# fingers in the given ratio share the gate G, under its cascode Ck at multiple times
# its W/L, whose fingers share the gate GC. The unit is one block of a cascode stack
# (two mirror fingers around 2 * multiple cascode fingers, sources at both ends), so
# the node Xk between Mk and Ck stays inside each block's diffusion and needs one bus
# for the whole stack. Drains and sources may be named a stack; stacks of different
# source nets are parted by a diffusion break.
proc swing::plan_cascode_array {cell args} {
    set p [parse_params $cell {
        {type     enum  {n p}}
        {cascode  enum  {same n p} same}
        {ratio    ratio {2 8}}
        {fingers  int   {2 64}}
        {finger_w um    {wmin 10}}
        {l        um    {lmin 20}}
        {multiple int   {1 8}}
        {rows     int   {1 8}}
        {ring     enum  {none ptap ntap dnw}}
        {drains   names {} {}}
        {sources  names {} {}}
        {rail     names {} {}}
    } $args]
    dict with p {}
    if {$cascode ne "same" && $cascode ne $type} {
        set article [dict get {n an p a} $cascode]
        error "$cell: parameter cascode: $article ${cascode}fet cascode cannot stand on the diffusion of ${type}fet mirror devices, and a stack shares one diffusion"
    }
    if {$fingers % 2} {
        error "$cell: parameter fingers: $fingers is odd, and a block of the stack holds two mirror fingers"
    }
    set devices [llength $ratio]
    set counts [array_units $cell $ratio $fingers]
    set total [expr {2 * (1 + $multiple) * [tcl::mathop::+ {*}$counts]}]
    if {$total > 512} {
        error "$cell: parameter ratio: [join $ratio :] at $fingers fingers and a cascode of $multiple times makes $total fingers, over the greatest allowed, 512"
    }
    set drains [device_nets $cell drains $drains $devices D]
    set mids [device_nets $cell mids {} $devices X]
    lassign [array_sources $cell $sources $rail $devices] sources rail
    foreach net [concat $drains $sources] {
        if {$net in $mids || $net eq "GC"} {
            error "$cell: the net $net is the node under a cascode or the cascodes' gate, and no drain or source may take it"
        }
    }
    foreach net $sources drain $drains {
        if {$net eq $drain || $net eq "G"} {
            error "$cell: parameter sources: $net is also the [expr {$net eq "G" ? "mirror gate" : "drain of its stack"}]"
        }
    }
    set top [unique [concat $drains G GC $mids]]
    set bottom [array_buses $cell $sources $rail $top]

    set terminals {}
    set gatemap {}
    set units {}
    for {set k 1} {$k <= $devices} {incr k} {
        set source [lindex $sources $k-1]
        set mid [lindex $mids $k-1]
        dict set terminals M$k [list $mid $source]
        dict set terminals C$k [list [lindex $drains $k-1] $mid]
        dict set gatemap M$k {G top}
        dict set gatemap C$k {GC top}
        set block [string map [list M M$k C C$k] [stack_sequence 2 $multiple]]
        set regions [region_nets $block [dict create M$k [dict get $terminals M$k] C$k [dict get $terminals C$k]]]
        lappend units [list $block $regions]
    }
    set plan [plan_unit_array [dict create cell $cell type $type l $l w $finger_w \
        rows $rows ring $ring units $units counts $counts \
        terminals $terminals gates $gatemap bottom $bottom top $top rail $rail]]

    set model [device $type model]
    set shared [sources_about $plan $sources]
    dict set plan about "common-centroid [join $ratio :] array of cascode stacks of $model, $fingers mirror fingers of $finger_w um at L $l um for each part of the ratio under cascodes of $multiple times their W/L, $rows rows$shared, [dict get $plan ringabout]"
    dict set plan generator "swing::cascode_array"
    return $plan
}

proc swing::cascode_array {cell args} {
    return [build [plan_cascode_array $cell {*}$args]]
}
