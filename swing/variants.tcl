# The three bias styles of the notes (High-Swing Current Mirrors) on our devices. The
# hand figures follow each style's KVL from the device table at the current the
# generator delivers, with the body effect of every stacked device. They are set
# beside the figures of the three-variant bench (benches/variants.sp) in
# doc/variants.rst.

namespace eval swing::variants {
    variable styles {stacked follower highswing}

    # Source bias the stacks reach. The table's points end at 0.4 V; past that V_GS
    # and V_T follow the body-effect fit and the other figures the last segment.
    variable reach 2.0

    # Figures of the bench at each corner: the deck's and the post script's
    variable figures {
        isnk_ua isrc_ua
        stacked_sink_ua stacked_source_ua follower_sink_ua follower_source_ua
        stacked_copy_pct follower_copy_pct highswing_copy_pct
        stacked_sink_headroom_v stacked_source_headroom_v
        follower_sink_headroom_v follower_source_headroom_v follower_headroom_v
        stacked_sink_vmin_v stacked_source_vmax_v stacked_swing_v
        follower_sink_vmin_v follower_source_vmax_v follower_swing_v
        highswing_sink_vmin_v highswing_source_vmax_v highswing_swing_v
    }
}

# A unit diode with a diode of another geometry on top of it, at a current: the
# unit's operating point and the stack's height above the rail
proc swing::variants::stack {table corner type geometry current} {
    variable reach
    set unit [swing::analysis::op $table $corner $type unit $current 0]
    set base [dict get $unit vgs]
    set upper [swing::analysis::op $table $corner $type $geometry $current $base $reach]
    dict create unit $unit top [expr {$base + [dict get $upper vgs]}]
}

# Source of a unit follower whose gate sits top above the rail, with its body on the
# rail: y = top - V_GS(unit at V_SB = y)
proc swing::variants::follow {table corner type current top} {
    variable reach
    swing::analysis::bisect [list apply {{table corner type current top reach y} {
        set follower [swing::analysis::op $table $corner $type unit $current $y $reach]
        expr {$y - ($top - [dict get $follower vgs])}
    }} $table $corner $type $current $top $reach] 0.0 $reach "the $type follower at $corner"
}

# Output of a style with its cascode gate gate above the rail: the mirror device's
# V_DS and the knee, that V_DS plus the cascode's V_dsat
proc swing::variants::output {table corner type current gate} {
    variable reach
    set x [swing::analysis::under_cascode $table $corner $type $current $gate 0 $reach]
    set cascode [swing::analysis::op $table $corner $type cascode $current $x $reach]
    dict create x $x knee [expr {$x + [dict get $cascode vdsat]}]
}

# Copy of a unit diode's current by a unit at the same V_GS and drain voltage vds,
# from the bench's copies at 50 to 300 mV and the diode point; past the diode's V_GS
# it follows lambda of the diode point
proc swing::variants::copy_table {table corner type current vds} {
    set what "$type unit copy at $corner"
    lassign [swing::analysis::bracket [expr {$current * 1e6}] $what] low high t
    set ratios {}
    foreach grid [list $low $high] {
        set diode [dict get $table point [swing::analysis::point_key $corner $type unit $grid 0]]
        set amps [expr {$grid * 1e-6}]
        set vgs [dict get $diode vgs]
        if {$vds >= $vgs} {
            set lambda [swing::analysis::lambda_of $diode $amps]
            lappend ratios [expr {(1.0 + $lambda * $vds) / (1.0 + $lambda * $vgs)}]
        } else {
            lappend ratios [expr {[swing::analysis::at_drain $table $corner $type $grid $vds id $what] / $amps}]
        }
    }
    lassign $ratios a b
    expr {$a + $t * ($b - $a)}
}

# Hand figures of the three styles at one corner, at its supply and at the current
# the generator delivers there. Voltages of a p side are counted down from VDD.
proc swing::variants::hand {table corner sizes} {
    set budget [swing::analysis::budget $table $corner $sizes]
    set vdd [dict get $budget vdd]
    set current [dict get $budget current]
    set result [dict create corner $corner vdd $vdd current $current]

    # Stacked cascode: a cascode-size diode on the unit diode sets the cascode gate
    foreach type {n p} side {sink source} {
        set stack [stack $table $corner $type cascode $current]
        set top [dict get $stack top]
        set out [output $table $corner $type $current $top]
        dict set result stacked ${side}_need $top
        dict set result stacked ${side}_headroom [expr {$vdd - $top}]
        dict set result stacked ${side}_x [dict get $out x]
        dict set result stacked ${side}_knee [dict get $out knee]
        if {$type eq "n"} {
            set ratio [copy_table $table $corner n $current [dict get $out x]]
            dict set result stacked copy [expr {100.0 * ($ratio - 1.0)}]
        }
    }

    # Source-follower level shift: a quarter diode on the unit diode, and a unit
    # follower one V_GS down from it
    foreach type {n p} side {sink source} {
        set stack [stack $table $corner $type quarter $current]
        set top [dict get $stack top]
        set gate [follow $table $corner $type $current $top]
        set out [output $table $corner $type $current $gate]
        dict set result follower ${side}_need $top
        dict set result follower ${side}_headroom [expr {$vdd - $top}]
        dict set result follower ${side}_gate $gate
        dict set result follower ${side}_x [dict get $out x]
        dict set result follower ${side}_knee [dict get $out knee]
        if {$type eq "n"} {
            set unit [dict get $stack unit]
            set vt [dict get $unit vth]
            set vov [expr {[dict get $unit vgs] - $vt}]
            set lambda [swing::analysis::lambda_of $unit $current]
            dict set result follower lambda $lambda
            foreach {form value} [list \
                    exact [swing::analysis::copy_exact $lambda $vt $vov] \
                    notes [swing::analysis::copy_notes $lambda $vt $vov] \
                    first [swing::analysis::copy_first $lambda $vt] \
                    copy [copy_table $table $corner n $current [dict get $out x]]] {
                dict set result follower $form [expr {100.0 * ($value - 1.0)}]
            }
        }
    }
    dict set result follower headroom [expr {min([dict get $result follower sink_headroom],
        [dict get $result follower source_headroom])}]

    # High-swing generator: its own knees. MNO and MN1 sit at the same V_DS under
    # the same cascode bias, so the copy error is only the cascode drains' difference
    # (the 0.9 V output against VBN) over the sink's R_out.
    dict set result highswing sink_knee [dict get $budget knee_sink]
    dict set result highswing source_knee [dict get $budget knee_source]
    set rise [expr {$swing::analysis::output_v - [dict get $budget nodes VBN]}]
    dict set result highswing copy [expr {100.0 * $rise / ([dict get $budget rout sink] * $current)}]

    # A bias branch that needs more than the supply cannot carry its current, and its
    # output then has no window, read as in the bench: a sink's vmin at VDD and a
    # source's vmax at 0 V
    foreach style {stacked follower highswing} {
        set vmin [dict get $result $style sink_knee]
        set vmax [expr {$vdd - [dict get $result $style source_knee]}]
        if {$style ne "highswing"} {
            if {[dict get $result $style sink_headroom] < 0} {
                set vmin $vdd
            }
            if {[dict get $result $style source_headroom] < 0} {
                set vmax 0.0
            }
        }
        dict set result $style sink_vmin $vmin
        dict set result $style source_vmax $vmax
        dict set result $style swing [expr {$vmax - $vmin}]
    }

    # The notes' formulas with our units' V_T and V_ov, and V_DD less the V_dsat of
    # the four output devices
    set devices [dict get $budget devices]
    set dsat 0.0
    foreach device {MNO MNOC MPO MPOC} {
        set dsat [expr {$dsat + [dict get $devices $device vdsat]}]
    }
    dict set result formulas [dict create \
        highswing [dict get $budget swing notes] \
        stacked [dict get $budget swing stacked] \
        follower_headroom [dict get $budget swing follower_headroom] \
        dsat_swing [expr {$vdd - $dsat}]]
    return $result
}
