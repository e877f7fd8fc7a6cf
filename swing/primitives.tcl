# The primitives: each plans its cell in plain Tcl, then draws it and writes its SPICE

namespace eval swing {
    variable magdir [pwd]
    variable spicedir [pwd]
}

# Where built cells go
proc swing::output {magdir spicedir} {
    set swing::magdir $magdir
    set swing::spicedir $spicedir
}

# Draw a plan and write its subcircuit. Nothing is saved when drawing fails, and the
# half-drawn cell is dropped from memory.
proc swing::build {plan} {
    variable magdir
    variable spicedir
    set cell [dict get $plan cell]
    if {[catch {draw $plan $magdir} message options]} {
        catch {cellname delete $cell -noprompt}
        return -options $options $message
    }
    file mkdir $spicedir
    write_spice $plan [file join $spicedir $cell.spice]
    return $cell
}

# Two devices with a shared source, interdigitated on one diffusion, with one end
# dummy at each end. A's gates meet on a bar below the row, B's above.
proc swing::plan_pair {cell args} {
    set p [parse_params $cell {
        {type     enum {n p}}
        {fingers  int  {2 64}}
        {finger_w um   {wmin 10}}
        {l        um   {lmin 20}}
        {pattern  enum {ABBA ABAB}}
    } $args]
    dict with p {}
    if {$fingers % 2} {
        error "$cell: parameter fingers: $fingers is odd, and both patterns need an even count"
    }
    set terminals {A {DA S} B {DB S}}
    set sequence [pair_sequence $pattern $fingers]
    set regions [region_nets $sequence $terminals]
    lassign [add_dummies $sequence $regions S 1] sequence regions
    set model [device $type model]
    return [plan_row [dict create \
        cell $cell type $type l $l w $finger_w \
        sequence $sequence regions $regions terminals $terminals \
        gates {A {GA bottom} B {GB top}} bottom {S} top {DA DB} \
        body B rail S ports {DA DB GA GB S B} \
        about "$pattern pair of $model, $fingers fingers of $finger_w um at L $l um a device" \
        generator "swing::pair"]]
}

proc swing::pair {cell args} {
    return [build [plan_pair $cell {*}$args]]
}

# A mirror device M and its cascode C in series on one diffusion, the cascode at a
# whole multiple of the mirror's W/L (more fingers of the same width and length).
# M's gates meet below the row, C's above; the middle node is a port so that the
# mirror device's V_DS can be probed.
proc swing::plan_cascode_stack {cell args} {
    set p [parse_params $cell {
        {type     enum {n p}}
        {fingers  int  {2 64}}
        {finger_w um   {wmin 10}}
        {l        um   {lmin 20}}
        {multiple int  {1 8}}
    } $args]
    dict with p {}
    if {$fingers % 2} {
        error "$cell: parameter fingers: $fingers is odd, and the stack's blocks hold two mirror fingers each"
    }
    set terminals {M {MID S} C {D MID}}
    set sequence [stack_sequence $fingers $multiple]
    set regions [region_nets $sequence $terminals]
    lassign [add_dummies $sequence $regions S 1] sequence regions
    set model [device $type model]
    set width [expr {$fingers * $finger_w}]
    return [plan_row [dict create \
        cell $cell type $type l $l w $finger_w \
        sequence $sequence regions $regions terminals $terminals \
        gates {M {G bottom} C {GC top}} bottom {S} top {D MID} \
        body B rail S ports {D GC MID G S B} \
        about "cascode stack of $model, W $width um L $l um under a cascode of $multiple times its W/L" \
        generator "swing::cascode_stack"]]
}

proc swing::cascode_stack {cell args} {
    return [build [plan_cascode_stack $cell {*}$args]]
}
