# Passive primitives: the xhigh_po resistor array and the MiM decoupling cap.
#
# A resistor array is a row of equal segments standing side by side, each a body
# between two contact heads, with one dummy segment at each end and a p-tap ring on
# B around them all. Metal 1 straps join the heads in series (alternately at the top
# and the bottom) or in parallel (a bar along each end). A MiM decap is a grid of
# equal units on one metal 3 bottom plate under one metal 4 top plate, with nothing
# drawn below metal 3, so it can sit over device arrays.

# Resistance of one xhigh_po segment at the kit's typical corner, in Ohm. Below 0.69 um
# the model narrows the effective width by a further 0.0672 um for each micrometre of
# the shortfall.
proc swing::res_segment_ohms {w l} {
    set weff [expr {$w - [passive res,dw] - 0.0672 * max(0.69 - $w, 0)}]
    set body [expr {[passive res,rsheet] * ($l - [passive res,dl]) / $weff}]
    set heads [expr {2 * [passive res,head] / ($weff + 1.41)}]
    return [expr {$body + $heads}]
}

proc swing::res_nominal_ohms {w l segments connect} {
    set one [res_segment_ohms $w $l]
    if {$connect eq "series"} {
        return [expr {$one * $segments}]
    }
    return [expr {$one / $segments}]
}

# Capacitance of one MiM unit at the kit's typical corner, in F
proc swing::cap_unit_farads {w l} {
    return [expr {([passive cap,carea] * $w * $l + [passive cap,cperim] * 2 * ($w + $l)) * 1e-15}]
}

# Capacitance of a metal 3 plate {x0 y0 x1 y1} in nm to the substrate, in F
proc swing::m3_substrate_farads {box} {
    lassign $box x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 1000.0}]
    set height [expr {($y1 - $y0) / 1000.0}]
    set area [expr {$width * $height * [passive cap,m3area]}]
    set rim [expr {2 * ($width + $height) * [passive cap,m3perim]}]
    return [expr {($area + $rim) * 1e-15}]
}

# Contact cuts of size cut at pitch, centred in box {x0 y0 x1 y1} at least edge inside it
proc swing::cut_array {layer box cut pitch edge} {
    lassign $box x0 y0 x1 y1
    set grid [rulenm grid]
    set places {}
    foreach {low high} [list $x0 $x1 $y0 $y1] {
        set room [expr {$high - $low - 2 * $edge - $cut}]
        if {$room < 0} {
            error "swing: box $box has no room for a $cut nm cut $edge nm inside"
        }
        set count [expr {$room / $pitch + 1}]
        set first [expr {$low + (($high - $low - ($count - 1) * $pitch - $cut) / 2 / $grid) * $grid}]
        set line {}
        for {set i 0} {$i < $count} {incr i} {
            lappend line [expr {$first + $i * $pitch}]
        }
        lappend places $line
    }
    lassign $places xs ys
    set shapes {}
    foreach x $xs {
        foreach y $ys {
            lappend shapes [list $layer $x $y [expr {$x + $cut}] [expr {$y + $cut}]]
        }
    }
    return $shapes
}

proc swing::plan_resistor_array {cell args} {
    set p [parse_params $cell [list \
        {segments int  {1 32}} \
        [list l   um   [list [passive res,lmin] 100]] \
        [list w   enum [passive res,widths] 1.41] \
        {connect  enum {series parallel}} \
        {dummy    name {}} \
    ] $args]
    dict with p {}

    # SPICE reads net names in any case, so a dummy net must differ from the ends, the
    # inner nodes of a series chain and B in more than case
    set name [string tolower $dummy]
    if {$name in {r0 r1}} {
        error "$cell: parameter dummy: the dummies cannot sit on the end $dummy of the resistor"
    }
    if {$connect eq "series" && [regexp {^n[0-9]+$} $name]} {
        error "$cell: parameter dummy: $dummy is the name of an inner node of the series chain"
    }
    if {$name eq "b" && $dummy ne "B"} {
        error "$cell: parameter dummy: $dummy differs from the body B only in case"
    }

    set W [nm $w]
    set L [nm $l]
    set body [expr {$L - 2 * [nm [passive res,lhead]]}]
    set head [expr {[rulenm licon.1c] + 2 * [rulenm li.5]}]
    set gap [rulenm poly.9]
    set pitch [expr {$W + $gap}]
    set top [expr {2 * $head + $body}]

    # Segments from the left: the dummy, the resistor's own, the dummy. Each head is
    # covered by metal 1 over a grid of mcon cuts.
    set cut [rulenm ct.1]
    set cutpitch [expr {$cut + [rulenm ct.2]}]
    set cutedge [rulenm m1.5]
    set shapes {}
    set heads {}
    for {set k 0} {$k <= $segments + 1} {incr k} {
        set x0 [expr {$k * $pitch}]
        set x1 [expr {$x0 + $W}]
        set lower [list $x0 0 $x1 $head]
        set upper [list $x0 [expr {$head + $body}] $x1 $top]
        lappend shapes [list xres $x0 $head $x1 [expr {$head + $body}]]
        foreach box [list $lower $upper] {
            lappend shapes [list xpc {*}$box] [list m1 {*}$box]
            lappend shapes {*}[cut_array mcon $box $cut $cutpitch $cutedge]
        }
        lappend heads [list $lower $upper]
    }

    # Straps and ends. In series the straps alternate between the top and the bottom,
    # so the far end R1 is at the bottom for an even count.
    set labels {}
    set elements {}
    set model "[passive res,model]_[string map {. p} [format %.2f $w]]"
    set length "l=[um $L]"
    if {$connect eq "series"} {
        for {set k 1} {$k < $segments} {incr k} {
            set side [expr {$k % 2 ? 1 : 0}]
            lassign [lindex $heads $k $side] x0 y0
            lassign [lindex $heads [expr {$k + 1}] $side] - - x1 y1
            lappend shapes [list m1 $x0 $y0 $x1 $y1]
        }
        lappend labels [list R0 m1 {*}[lindex $heads 1 0]]
        lappend labels [list R1 m1 {*}[lindex $heads $segments [expr {$segments % 2}]]]
        set nets [list R0]
        for {set k 1} {$k < $segments} {incr k} {
            lappend nets N$k
        }
        lappend nets R1
        for {set k 1} {$k <= $segments} {incr k} {
            lappend elements [list XR$k [list [lindex $nets [expr {$k - 1}]] [lindex $nets $k] B] $model [list $length]]
        }
    } else {
        foreach side {0 1} net {R0 R1} {
            lassign [lindex $heads 1 $side] x0 y0
            lassign [lindex $heads $segments $side] - - x1 y1
            lappend shapes [list m1 $x0 $y0 $x1 $y1]
            lappend labels [list $net m1 $x0 $y0 $x1 $y1]
        }
        for {set k 1} {$k <= $segments} {incr k} {
            lappend elements [list XR$k {R0 R1 B} $model [list $length]]
        }
    }

    # Dummies: metal 1 from head to head, then to the ring on B, or else both joined
    # by a metal 2 line across the top heads, which carries the dummy port
    set dummies [list 0 [expr {$segments + 1}]]
    foreach k $dummies {
        lassign [lindex $heads $k 0] x0 y0 x1
        lappend shapes [list m1 $x0 $y0 $x1 $top]
    }
    set ports {R0 R1 B}
    if {$dummy ne "B"} {
        set via [expr {[rulenm via.1a] + 2 * [rulenm via.4a]}]
        set grid [rulenm grid]
        set yc [expr {$head + $body + $head / 2}]
        set y0 [expr {$yc - $via / 2}]
        set y1 [expr {$y0 + $via}]
        set spots {}
        foreach k $dummies {
            lassign [lindex $heads $k 1] x0 - x1
            set xv [expr {$x0 + (($x1 - $x0 - $via) / 2 / $grid) * $grid}]
            lappend shapes [list via1 $xv $y0 [expr {$xv + $via}] $y1]
            lappend spots $xv
        }
        set edge [expr {[rulenm via.5a] - [rulenm via.4a]}]
        set line [list m2 [expr {[lindex $spots 0] - $edge}] $y0 [expr {[lindex $spots 1] + $via + $edge}] $y1]
        lappend shapes $line
        lappend labels [list $dummy {*}$line]
        lappend ports $dummy
    }
    foreach k $dummies {
        lappend elements [list XD[expr {$k ? 2 : 1}] [list $dummy $dummy B] $model [list $length]]
    }

    # P-tap ring on B, which is also the resistors' body
    set guard [ring_plan ptap [bbox_of $shapes] B]
    lappend shapes {*}[dict get $guard shapes]
    lappend labels {*}[dict get $guard labels]
    if {$dummy eq "B"} {
        lassign [dict get $guard metal] left - right
        foreach k $dummies end [list $left $right] {
            foreach box [lindex $heads $k] {
                lassign $box x0 y0 x1 y1
                lappend shapes [list m1 [expr {min($x0, $end)}] $y0 [expr {max($x1, $end)}] $y1]
            }
        }
    }

    set nominal [res_nominal_ohms $w $l $segments $connect]
    return [dict create cell $cell shapes $shapes labels $labels ports $ports \
        devices {} elements $elements nominal $nominal bbox [bbox_of $shapes] \
        about "[passive res,model] array, $segments segments of w $w um l $l um in $connect, a dummy at each end on $dummy, a p-tap ring on B; nominal [format %.1f $nominal] Ohm at tt" \
        generator "swing::resistor_array"]
}

proc swing::resistor_array {cell args} {
    return [build [plan_resistor_array $cell {*}$args]]
}

proc swing::plan_mim_decap {cell args} {
    set least [passive cap,min]
    set greatest [passive cap,max]
    set p [parse_params $cell [list \
        {columns int {1 16}} \
        {rows    int {1 16}} \
        [list w  um  [list $least $greatest]] \
        [list l  um  [list $least $greatest]] \
    ] $args]
    dict with p {}
    set W [nm $w]
    set L [nm $l]
    set gap [rulenm capm.2a]
    set inset [expr {[rulenm capm.4] - [rulenm via3.4]}]

    # Units, each with its contact to the top plate over all but its rim
    set shapes {}
    set elements {}
    set k 0
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set x0 [expr {$i * ($W + $gap)}]
            set y0 [expr {$j * ($L + $gap)}]
            set x1 [expr {$x0 + $W}]
            set y1 [expr {$y0 + $L}]
            lappend shapes [list mimcap $x0 $y0 $x1 $y1]
            lappend shapes [list mimcc [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                [expr {$x1 - $inset}] [expr {$y1 - $inset}]]
            lappend elements [list XC[incr k] {TOP BOT} [passive cap,model] [list w=[um $W] l=[um $L]]]
        }
    }

    # One top plate over the units, one bottom plate under them with a tab on the left
    # that carries BOT clear of metal 4
    lassign [bbox_of $shapes] x0 y0 x1 y1
    set top [list m4 $x0 $y0 $x1 $y1]
    set bottom [list m3 {*}[grow [list $x0 $y0 $x1 $y1] [rulenm capm.3]]]
    lassign $bottom - b0 b1 - b3
    set tab [list m3 [expr {$b0 - [nm 1.0]}] $b1 $b0 $b3]
    lappend shapes $top $bottom $tab
    set labels [list [list TOP {*}$top] [list BOT {*}$tab]]

    set units [expr {$columns * $rows}]
    set nominal [expr {$units * [cap_unit_farads $w $l]}]
    set plate [rects_bbox [list [lrange $bottom 1 4] [lrange $tab 1 4]]]
    return [dict create cell $cell shapes $shapes labels $labels ports {TOP BOT} \
        devices {} elements $elements nominal $nominal bbox [bbox_of $shapes] \
        bottom_substrate [m3_substrate_farads $plate] \
        about "[passive cap,model] decap, $columns by $rows units of w $w um l $l um, top plate TOP on metal 4, bottom plate BOT on metal 3; nominal [format %.4g [expr {$nominal * 1e12}]] pF at tt" \
        generator "swing::mim_decap"]
}

proc swing::mim_decap {cell args} {
    return [build [plan_mim_decap $cell {*}$args]]
}
