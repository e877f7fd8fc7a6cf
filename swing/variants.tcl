# The three bias styles of the notes (High-Swing Current Mirrors) on our devices. The
# hand figures follow each style's KVL from the device table at the current the
# generator delivers, with the body effect of every stacked device. They are set
# beside the figures of the three-variant bench (benches/variants.sp) in
# doc/variants.rst.

namespace eval swing::variants {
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
            dict set result follower sink_vdsat [dict get $unit vdsat]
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

# Runs of the bench

# Figures of the bench's runs, one folder a corner with the deck's run.log and the
# post script's post.log, written to out as "corner name = value" lines under the
# header lines, the first of which names the run
proc swing::variants::collect {folder corners out header} {
    variable figures
    set lines [lmap line $header {string cat "# " $line}]
    foreach corner $corners {
        set found [dict create]
        foreach log {run.log post.log} {
            set path [file join $folder $corner $log]
            foreach line [split [swing::read_text $path collect] \n] {
                if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] || $name ni $figures} {
                    continue
                }
                if {[dict exists $found $name]} {
                    error "collect: $corner prints $name twice"
                }
                dict set found $name [swing::analysis::number $value "$path, $name"]
            }
        }
        foreach name $figures {
            if {![dict exists $found $name]} {
                error "collect: the run at $corner prints no $name"
            }
            lappend lines "$corner $name = [dict get $found $name]"
        }
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

# The runs file that collect writes: the run's name and each corner's figures, every
# figure exactly once at every corner given
proc swing::variants::read_runs {path corners} {
    variable figures
    lassign [swing::report::run_lines $path runs] run lines
    set result [dict create]
    foreach item $lines {
        lassign $item number line
        if {![regexp {^(\w+) (\w+) = (\S+)$} $line -> corner name value]} {
            error "$path:$number: cannot read the line '$line'"
        }
        if {$corner ni $corners} {
            error "$path:$number: $corner is no locked corner"
        }
        if {$name ni $figures} {
            error "$path:$number: $name is no figure of the bench"
        }
        if {[dict exists $result $corner $name]} {
            error "$path:$number: $corner $name is given twice"
        }
        dict set result $corner $name [swing::analysis::number $value "$path:$number"]
    }
    foreach corner $corners {
        foreach name $figures {
            if {![dict exists $result $corner $name]} {
                error "runs: $path gives no $name at $corner"
            }
        }
    }
    dict create run $run figures $result
}

# Hand against simulated figures at one corner, one row of each kind and figure:
# kind, figure, hand, simulated, unit
proc swing::variants::comparison {hand sim} {
    set rows {}
    lappend rows [list swing "high-swing swing" [dict get $hand highswing swing] \
        [dict get $sim highswing_swing_v] V]
    foreach style {highswing follower stacked} {
        lappend rows [list vmin "[title $style] sink vmin" [dict get $hand $style sink_vmin] \
            [dict get $sim ${style}_sink_vmin_v] V]
    }
    lappend rows [list vmax "high-swing source vmax" [dict get $hand highswing source_vmax] \
        [dict get $sim highswing_source_vmax_v] V]
    foreach style {follower stacked} {
        foreach side {sink source} {
            lappend rows [list headroom "[title $style] $side branch headroom" \
                [dict get $hand $style ${side}_headroom] [dict get $sim ${style}_${side}_headroom_v] V]
        }
    }
    foreach style {follower highswing stacked} {
        lappend rows [list "copy error" "[title $style] sink copy" [dict get $hand $style copy] \
            [dict get $sim ${style}_copy_pct] %]
    }
    return $rows
}

proc swing::variants::title {style} {
    dict get {stacked "stacked" follower "follower" highswing "high-swing"} $style
}

# The report

proc swing::variants::pct {value} {
    format %.2f $value
}

proc swing::variants::ua {value} {
    format %.4g $value
}

# One table of a figure: the corners as rows and, for each style, the simulated
# figure beside the hand one
proc swing::variants::side_by_side {hands runs corners styles hand_key sim_name format} {
    set header {Corner}
    foreach style $styles {
        lappend header "[string totitle [title $style]] sim" "hand"
    }
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach style $styles {
            lappend row [$format [dict get $runs $corner [string map [list @ $style] $sim_name]]] \
                [$format [dict get $hands $corner $style $hand_key]]
        }
        lappend rows $row
    }
    swing::report::table $header $rows
}

# doc/variants.rst, from the device table, the bench's runs and the plot's file name
proc swing::variants::report {table corners sizes runs command plot} {
    set names [dict keys $corners]
    set sim [dict get $runs figures]
    set hands [dict create]
    foreach corner $names {
        dict set hands $corner [hand $table $corner $sizes]
    }
    set tt [dict get $hands tt]
    set tt_sim [dict get $sim tt]
    set out {}

    lappend out [swing::report::heading "Three bias styles side by side" =] ""
    lappend out ".. Generated by $command (swing/variants.tcl). Edit that, not this file." ""
    lappend out "The generator exists because the usual ways of biasing a cascode do not fit this\
        kit's thresholds at 1.62 V. The variants bench (benches/variants.sp) builds the two styles\
        of the notes (High-Swing Current Mirrors) beside the generator, on the generator's own unit,\
        quarter and cascode devices, and feeds all three the same reference current. This page sets\
        its figures beside hand figures at the ten locked corners." ""
    lappend out "The simulated figures come from the run ``[dict get $runs run]``. The hand figures\
        are worked out from the device table of the run ``[dict get $table run]`` at commit\
        [dict get $table commit], at the current that the generator delivers at each corner\
        (doc/analysis.rst gives it)." ""

    # The circuits
    lappend out [swing::report::heading "The three circuits"] ""
    lappend out "**Stacked cascode** (High-Swing Current Mirrors, the cascode current source bias\
        generator). The reference current flows through a unit diode and a cascode-size diode on top\
        of it, and the top of the stack is the cascode gate. The mirror device therefore runs at\
        V_DS = V_T + V_ov, and the sink needs V_T + 2V_ov plus the cascode's V_dsat. On the p side the\
        stack needs two p thresholds, [swing::report::v [dict get $tt stacked source_need]] V at tt." ""
    lappend out "**Source-follower level shift** (High-Swing Current Mirrors, the source-follower\
        level shift). A quarter diode takes the place of the cascode-size diode, and a unit follower\
        with a unit current sink shifts the top of the stack down by one V_GS to the cascode gate.\
        The mirror device then runs near V_ov, while the reference diode stays at V_DS = V_T + V_ov,\
        and the stack needs 2V_T + 3V_ov." ""
    lappend out "**High-swing generator** (the biasgen cell, doc/generator.rst). Each cascode gate\
        comes from a quarter diode in a branch of its own, so the reference and the copy sit at the\
        same V_DS, near V_ov, under the same cascode bias." ""
    lappend out "The two styles are subcircuits of the bench, stacked and follower. Their ports and\
        the generator's:" ""
    lappend out [swing::report::table {Port Direction "Stacked and follower" "Generator"} {
        {VDD supply "1.62 to 1.98 V" "1.62 to 1.98 V"}
        {VSS ground "substrate" "substrate"}
        {NREF input "takes the n side's reference current at the top of its diode stack" "none; the multiplier sets it"}
        {PREF output "gives the p side's reference current from the bottom of its diode stack" "none; the multiplier sets it"}
        {ISNK output "n-sink: a unit under a cascode" "n-sink: a unit under a cascode"}
        {ISRC output "p-source: a unit under a cascode" "p-source: a unit under a cascode"}
    }] ""

    # The method
    lappend out [swing::report::heading "How the figures are taken"] ""
    lappend out "Each bias branch of the two styles is fed a copy of one of the generator's outputs\
        (the n branch a p unit and p cascode on VBP and VCP, the p branch an n unit and n cascode on VBN\
        and VCN). All three styles therefore run at the generator's current, and a branch that needs\
        more than the supply starves as it would on silicon. The three sinks are swept together from\
        0.9 V to each rail, and so are the three sources." ""
    lappend out "An output's window is the range over which its current stays within 2 % of its\
        0.9 V value, the specification's compliance measure. vmin is the lower end of a sink's\
        window and vmax the upper end of a source's, and the swing is vmax less vmin. An output that\
        carries less than half of the generator's current at 0.9 V has starved and has no window. Its\
        vmin then reads VDD, or its vmax 0 V, so that the style's swing comes out negative. The copy\
        error is the sink's current at 0.9 V against its own reference diode's (for the generator,\
        the current of R, which the p mirror copies into MN1). The headroom is VDD less the voltage\
        that a bias branch needs at the reference current. It is read from a copy of each diode\
        stack fed the generator's current by an ideal source, because a starved branch cannot show a\
        need beyond the supply." ""
    lappend out "The hand figures follow each style's KVL through the device table. A stack's height\
        is the unit's V_GS plus the upper diode's V_GS at a source bias of that V_GS. The follower\
        sits one unit V_GS, at its own source bias, below the top, and the mirror device's V_DS is the\
        cascode gate less the cascode's V_GS at a source bias of that V_DS. The hand vmin of a sink is\
        that V_DS plus the cascode's V_dsat, the knee of the notes. A branch whose need passes VDD has\
        no window, as in the bench. Past the table's last bias point of 0.4 V, V_GS follows the\
        body-effect fit and V_dsat the last segment. The stacks' need confirms the fit to within\
        [format %.1f [expr {1e3 * [need_error $tt $tt_sim]}]] mV at tt, at source biases up to\
        [format %.2f [dict get $tt follower source_gate]] V." ""

    # The figures
    set all {stacked follower highswing}
    lappend out [swing::report::heading "Sink vmin"] ""
    lappend out "The lowest sink voltage in the window, in V." ""
    lappend out [side_by_side $hands $sim $names $all sink_vmin @_sink_vmin_v swing::report::v] ""
    lappend out [swing::report::heading "Source vmax"] ""
    lappend out "The highest source voltage in the window, in V. The sources of the stacked and\
        follower styles starve at every corner (see Currents at 0.9 V)." ""
    lappend out [side_by_side $hands $sim $names $all source_vmax @_source_vmax_v swing::report::v] ""
    lappend out [swing::report::heading "Swing"] ""
    lappend out "vmax of the source less vmin of the sink, in V." ""
    lappend out [side_by_side $hands $sim $names $all swing @_swing_v swing::report::v] ""

    set rows {}
    set low_swings [dict create]
    foreach corner $names {
        set formulas [dict get $hands $corner formulas]
        set swing [dict get $sim $corner highswing_swing_v]
        set ideal [dict get $formulas dsat_swing]
        lappend rows [list $corner [swing::report::v [dict get $hands $corner vdd]] [swing::report::v [dict get $formulas highswing]] \
            [swing::report::v $ideal] [swing::report::v $swing] [format %.3f [expr {$swing / $ideal}]] \
            [swing::report::v [dict get $formulas stacked]] [swing::report::v [dict get $sim $corner stacked_swing_v]]]
        if {[dict get $hands $corner vdd] == $swing::analysis::low_vdd} {
            dict set low_swings $corner $swing
        }
    }
    set worst [lindex [swing::analysis::worst $low_swings least] 0]
    lappend out "The notes' formulas with our units' V_T and V_ov at each corner's own supply, beside\
        the bench. V_DD - 4V_dsat takes the V_dsat of MNO, MNOC, MPO and MPOC from the device table." ""
    lappend out [swing::report::table {Corner "VDD (V)" "V_DD - 4V_ov" "V_DD - 4V_dsat" "High-swing sim" \
        "Ratio" "V_DD - (V_TN + |V_TP|) - 4V_ov" "Stacked sim"} $rows] ""
    set ideal [dict get $hands $worst formulas dsat_swing]
    set swing [dict get $sim $worst highswing_swing_v]
    lappend out "At the worst corner at 1.62 V, $worst, the generator's outputs swing [swing::report::v $swing] V\
        against V_DD - 4V_dsat = [swing::report::v $ideal] V, a ratio of [format %.3f [expr {$swing / $ideal}]]. The\
        window reaches a little past each knee, because the current leaves 2 % only some way into\
        triode. The stacked cascode's swing there is [swing::report::v [dict get $sim $worst stacked_swing_v]] V:\
        its source starves, and the notes' formula gives [swing::report::v [dict get $hands $worst formulas stacked]] V." ""

    lappend out [swing::report::heading "Copy error"] ""
    lappend out "The sink's current at 0.9 V against its reference, in %." ""
    lappend out [side_by_side $hands $sim $names $all copy @_copy_pct swing::variants::pct] ""
    set rows {}
    foreach corner $names {
        set hand [dict get $hands $corner follower]
        lappend rows [list $corner [format %.4f [dict get $hand lambda]] \
            [swing::report::v [dict get $hand sink_x]] [pct [dict get $sim $corner follower_copy_pct]] \
            [pct [dict get $hand copy]] [pct [dict get $hand exact]] [pct [dict get $hand notes]] \
            [pct [dict get $hand first]]]
    }
    lappend out "The source-follower style's copy error in its forms: the device table's own copy at\
        the mirror device's V_DS, the exact ratio (1 + lambda V_OV)/(1 + lambda (V_TN0 + V_OV)), the\
        notes' term 1 - lambda (V_TN0 - 2V_OV) and the first-order 1 - lambda V_TN0, with lambda from\
        the unit's diode point. In %:" ""
    lappend out [swing::report::table {Corner "lambda (1/V)" "V_DS (V)" "Sim" "Table's copy" "Exact" \
        "Notes' term" "First order"} $rows] ""
    set hand [dict get $tt follower]
    lappend out "The simulation follows none of the three lambda forms. At tt they give\
        [pct [dict get $hand exact]], [pct [dict get $hand notes]] and [pct [dict get $hand first]] %,\
        while the bench reads [pct [dict get $tt_sim follower_copy_pct]] %. The mirror device of this\
        style runs at V_DS = [swing::report::v [dict get $hand sink_x]] V, only\
        [format %.0f [expr {1e3 * ([dict get $hand sink_x] - [dict get $hand sink_vdsat])}]] mV over\
        its V_dsat of [swing::report::v [dict get $hand sink_vdsat]] V, where the model's current is already well\
        short of its saturated value, and lambda describes only the slope in saturation. The device\
        table's copy at that V_DS gives [pct [dict get $hand copy]] %, and the simulation follows it.\
        Of the lambda forms, the exact ratio and the first-order expansion differ by\
        [format %.2f [expr {abs([dict get $hand exact] - [dict get $hand first])}]] points at tt, and\
        the notes' term stands 2 lambda V_OV =\
        [format %.2f [expr {[dict get $hand notes] - [dict get $hand first]}]] points above the first order." ""

    lappend out [swing::report::heading "Bias branch headroom"] ""
    lappend out "VDD less what each diode stack needs at the reference current, in V. The generator\
        has no such stack; its branches' headroom is in doc/analysis.rst. The bench's\
        follower_headroom_v is the lesser of the follower's two." ""
    set header {Corner}
    foreach style {stacked follower} {
        foreach side {sink source} {
            lappend header "[string totitle [title $style]] $side sim" hand
        }
    }
    set rows {}
    foreach corner $names {
        set row [list $corner]
        foreach style {stacked follower} {
            foreach side {sink source} {
                lappend row [swing::report::v [dict get $sim $corner ${style}_${side}_headroom_v]] \
                    [swing::report::v [dict get $hands $corner $style ${side}_headroom]]
            }
        }
        lappend rows $row
    }
    lappend out [swing::report::table $header $rows] ""
    set formulas [dict get $tt formulas]
    set shares [dict create]
    foreach corner $names {
        dict set shares $corner [branch_share [dict get $sim $corner]]
    }
    set corner [lindex [swing::analysis::worst $shares least] 0]
    set generator [dict get $sim $corner isnk_ua]
    set branch [expr {[dict get $shares $corner] * $generator}]
    lappend out "The notes' 2V_T + 3V_OV leaves [swing::report::v [dict get $formulas follower_headroom]] V at tt on the\
        n side. The stack needs [format %.0f [expr {1e3 * ([dict get $formulas follower_headroom] - [dict get $tt follower sink_headroom])}]] mV\
        more, the body effect of the quarter diode, which sits on the unit diode's V_GS. A branch\
        also needs the compliance of what feeds it, about 0.2 V here, so a positive headroom under\
        that still starves it: at $corner the follower's n branch carries [ua $branch] uA against\
        the generator's [ua $generator] uA (the sink's current over its copy ratio)." ""

    lappend out [swing::report::heading "Currents at 0.9 V"] ""
    lappend out "Each output's current at 0.9 V, in uA, beside the generator's sink." ""
    set rows {}
    foreach corner $names {
        set figures [dict get $sim $corner]
        lappend rows [list $corner [ua [dict get $figures isnk_ua]] \
            [ua [dict get $figures stacked_sink_ua]] [ua [dict get $figures stacked_source_ua]] \
            [ua [dict get $figures follower_sink_ua]] [ua [dict get $figures follower_source_ua]]]
    }
    lappend out [swing::report::table {Corner "Generator sink" "Stacked sink" "Stacked source" \
        "Follower sink" "Follower source"} $rows] ""

    lappend out [swing::report::heading "Sink current against sink voltage"] ""
    lappend out ".. image:: $plot" ""
    lappend out "From the same run, at tt and at ss_cold_low. The stacked cascode's current bends at\
        its knee, near [swing::report::v [dict get $tt stacked sink_knee]] V at tt, and then falls only slowly: below\
        the knee its cascode runs in triode while the mirror device, at V_T + V_ov, stays saturated.\
        The follower style sits lower by its copy error." ""

    # Comparison
    lappend out [swing::report::heading "Simulated against hand at tt"] ""
    set rows {}
    foreach row [comparison $tt $tt_sim] {
        lassign $row kind name hand simulated unit
        set ratio ""
        if {abs($simulated) >= 0.01} {
            set ratio [format %.3f [expr {$hand / $simulated}]]
        }
        lappend rows [list $kind $name [format %.4g $hand] [format %.4g $simulated] $unit $ratio]
    }
    lappend out [swing::report::table {Kind Figure Hand Simulated Unit Ratio} $rows] ""
    lappend out "The headroom agrees within a few mV, which checks the body-effect fit well past the\
        table's bias points. The knees of the notes lie above the 2 % windows' ends: the current of a\
        cascode output falls only gradually once the cascode leaves saturation, so the window reaches\
        [format %.0f [expr {1e3 * ([dict get $tt highswing sink_vmin] - [dict get $tt_sim highswing_sink_vmin_v])}]] mV\
        past the generator's sink knee at tt. The stacked sink is the exception:\
        below its knee of [swing::report::v [dict get $tt stacked sink_vmin]] V the cascode runs in triode as a\
        switch while the mirror device, at V_T + V_ov, stays saturated and keeps its current to\
        within lambda times the change of its V_DS, so the window reaches down to\
        [swing::report::v [dict get $tt_sim stacked_sink_vmin_v]] V. The stacked style's cost there is output\
        resistance, which falls to the mirror device's own r_ds, not current. The follower's copy\
        error is set against the table's copy. The high-swing copy error is the rise of the output\
        cascode's drain from VBN to 0.9 V over the sink's R_out, and the stacked style's is the small\
        difference of the two cascode-size devices' V_GS." ""
    return [join $out \n]
}

# Largest difference between the hand and the simulated need of the four stacks
proc swing::variants::need_error {hand sim} {
    set offs [dict create]
    foreach style {stacked follower} {
        foreach side {sink source} {
            dict set offs ${style}_$side [expr {abs([dict get $hand $style ${side}_headroom]
                - [dict get $sim ${style}_${side}_headroom_v])}]
        }
    }
    lindex [swing::analysis::worst $offs greatest] 1
}

# Share of the generator's current that the follower's n branch carries: the sink's
# current over its copy ratio, against the generator's sink
proc swing::variants::branch_share {figures} {
    set branch [expr {[dict get $figures follower_sink_ua] / (1.0 + [dict get $figures follower_copy_pct] / 100.0)}]
    expr {$branch / [dict get $figures isnk_ua]}
}
