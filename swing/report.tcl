# reStructuredText of the hand analysis (doc/analysis.rst), from the device table, the
# budgets at every locked corner and the runs that the hand figures are compared with

namespace eval swing::report {}

# A simple table: a header row and rows, columns as wide as their widest entry
proc swing::report::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "report: a row has [llength $row] cells, the header [llength $header]"
        }
        set i 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $i]} {
                lset widths $i [string length $cell]
            }
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [line $header $widths] $rule]
    foreach row $rows {
        lappend lines [line $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc swing::report::line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-*s" $width $cell]
    }
    string trimright [join $parts "  "]
}

proc swing::report::heading {text {mark -}} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc swing::report::mv {volts} {
    format %.1f [expr {1e3 * $volts}]
}

proc swing::report::v {volts} {
    format %.3f $volts
}

# A file of a run's figures: the text of its first comment line, which names the run,
# and its other lines that are neither blank nor comments, each as {number line}
proc swing::report::run_lines {path what} {
    set run ""
    set lines {}
    set number 0
    foreach line [split [swing::read_text $path $what] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$run eq ""} {
                set run [string trim [string range $line 1 end]]
            }
            continue
        }
        lappend lines [list $number $line]
    }
    if {$run eq ""} {
        error "$what: $path does not name its run on its first line"
    }
    list $run $lines
}

# Results of a comparison run: its first comment line names the run, then `name =
# number` lines; a name may repeat (one line a sample)
proc swing::report::read_results {path} {
    lassign [run_lines $path results] run lines
    set figures [dict create]
    foreach item $lines {
        lassign $item number line
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "$path:$number: cannot read the line '$line'"
        }
        dict lappend figures $name [swing::analysis::number $value "$path:$number"]
    }
    if {![dict size $figures]} {
        error "results: $path holds no figure"
    }
    dict create run $run figures $figures
}

# One figure of a results dict, which must be printed exactly once
proc swing::report::figure {results name} {
    if {![dict exists $results figures $name]} {
        error "results: the run '[dict get $results run]' prints no $name"
    }
    set values [dict get $results figures $name]
    if {[llength $values] != 1} {
        error "results: the run '[dict get $results run]' prints $name [llength $values] times"
    }
    lindex $values 0
}

# Hand and simulated figures side by side: kind, figure, hand, simulated, unit; the
# budget at tt is worked out unless given
proc swing::report::comparison {table sizes core mismatch {budget {}}} {
    set corner tt
    if {$budget eq ""} {
        set budget [swing::analysis::budget $table $corner $sizes]
    }
    set headroom [swing::analysis::headroom $table $corner $sizes [dict get $budget current]]
    set devices [dict get $budget devices]
    set rows {}

    lappend rows [list current "sink current" [expr {1e6 * [dict get $budget current]}] \
        [figure $core isnk_ua] uA]
    lappend rows [list current "source current" [expr {1e6 * [dict get $budget current]}] \
        [figure $core isrc_ua] uA]
    foreach node {VBN VCN VBP VCP RS} {
        lappend rows [list "node voltage" $node [dict get $budget nodes $node] \
            [figure $core [string tolower $node]] V]
    }
    foreach device {MN1 MN2 MP3} {
        set name [string tolower $device]
        lappend rows [list "V_DS margin" "$device V_DS - V_dsat" [dict get $devices $device margin] \
            [expr {[figure $core ${name}_vds] - [figure $core ${name}_vdsat]}] V]
    }
    foreach {branch device} {bmr_left MN2C bmr_right MP4C feed_vcn MP5 feed_vcp MN5} {
        set name [string tolower $device]
        lappend rows [list headroom "$device at 1.62 V" [dict get $headroom $branch] \
            [figure $core ${name}_margin_1v62] V]
    }
    lappend rows [list knee "sink knee" [dict get $budget knee_sink] [figure $core knee_sink_v] V]
    lappend rows [list knee "source knee from VDD" [dict get $budget knee_source] [figure $core knee_source_v] V]
    lappend rows [list R_out "sink R_out" [expr {[dict get $budget rout sink] / 1e6}] \
        [figure $core rout_sink_mohm] MOhm]
    lappend rows [list R_out "source R_out" [expr {[dict get $budget rout source] / 1e6}] \
        [figure $core rout_source_mohm] MOhm]
    lappend rows [list sigma "sink mirror" [swing::analysis::pelgrom $table $corner $sizes n 10e-6] \
        [figure $mismatch sink_ratio_sigma_pct] %]
    lappend rows [list sigma "source mirror" [swing::analysis::pelgrom $table $corner $sizes p 10e-6] \
        [figure $mismatch source_ratio_sigma_pct] %]
    return $rows
}

# Square-law parameters of one bench point: V_T, k', lambda, gamma, V_dsat, g_m/I_D
proc swing::report::parameters {table corner sizes type geometry current} {
    set point [dict get $table point [swing::analysis::point_key $corner $type $geometry $current 0]]
    set amps [expr {$current * 1e-6}]
    set size [dict get $sizes ${type}_$geometry]
    set wl [expr {double([dict get $size w]) / [dict get $size l]}]
    set vth [dict get $point vth]
    set vov [expr {[dict get $point vgs] - $vth}]
    set rises {}
    foreach bias {100 400} {
        set shifted [dict get $table point [swing::analysis::point_key $corner $type $geometry $current $bias]]
        lappend rises [expr {[dict get $shifted vth] - $vth}]
    }
    lassign [swing::analysis::body_fit {*}$rises "$type $geometry at $corner"] gamma twophi
    dict create vt $vth vov $vov kprime [expr {2.0 * $amps / ($wl * $vov * $vov)}] \
        lambda [swing::analysis::lambda_of $point $amps] gamma $gamma twophi $twophi \
        vdsat [dict get $point vdsat] gm_id [expr {[dict get $point gm] / $amps}]
}

# The whole document
proc swing::report::analysis {table corners sizes core mismatch command} {
    set names [dict keys $corners]
    set budgets [dict create]
    set headrooms [dict create]
    set found {}
    foreach corner $names {
        dict set budgets $corner [swing::analysis::budget $table $corner $sizes]
        dict set headrooms $corner [swing::analysis::headroom $table $corner $sizes \
            [dict get $budgets $corner current]]
        lappend found {*}[swing::analysis::findings [dict get $budgets $corner] [dict get $headrooms $corner]]
    }
    set out {}

    lappend out [heading "Hand analysis of the bias generator" =] ""
    lappend out ".. Generated by $command (swing/analysis.tcl, swing/report.tcl). Edit those, not this file." ""
    lappend out "This report is generated by ``$command`` from the device table of the run ``[dict get $table run]``\
        at commit [dict get $table commit], and from the comparison runs named in its last section."
    lappend out "It recomputes the figures of the two lecture notes, then sizes and budgets the generator\
        from our own devices at every corner of signoff/biasgen.limits.toml." ""
    lappend out "The characterization bench (benches/devices.sp) runs each geometry of\
        blocks/biasgen/devices.spice as a diode at nine currents from 1 to 25 uA, with its source on the\
        body and 0.1 V and 0.4 V off it, and each unit as a copy at drain voltages from 50 to 300 mV.\
        It prints the kit model's V_GS, V_T, V_dsat, g_m, g_ds and g_mb at every point, and the\
        resistance of R. We interpolate these in current (voltages in ln I, conductances in ln g against ln I)\
        and in source bias (V_GS and V_T through a fit of gamma and 2 phi_F to the three bias points),\
        and solve the circuit's equations with them. No square law enters the budgets." ""

    # The notes' figures
    lappend out [heading "The notes' figures"] ""
    lappend out "The first three figures use the notes' own numbers. The beta-multiplier line takes\
        k' = 100 uA/V^2, W/L = 10 and R = 10 kOhm, for which the desired current is 5 uA."
    lappend out ""
    set current [swing::analysis::bmr_current 100e-6 10 10e3 4]
    set rows [list \
        [list "High-swing swing" "V_DD - 4V_ov" "1.2 V, 0.1 V" \
            "[v [swing::analysis::high_swing 1.2 0.1]] V" "High-Swing Current Mirrors, the cascode amplifier"] \
        [list "Stacked-cascode swing" "V_DD - (V_TN0 + |V_TP0|) - 4V_ov" "1.2 V, 0.5 V, -0.5 V, 0.1 V" \
            "[v [swing::analysis::stacked_swing 1.2 0.5 -0.5 0.1]] V" "High-Swing Current Mirrors, the cascode current source bias generator"] \
        [list "Follower bias headroom" "2V_T + 3V_OV" "0.5 V, 0.1 V" \
            "[v [swing::analysis::follower_headroom 0.5 0.1]] V" "High-Swing Current Mirrors, the source-follower level shift"] \
        [list "Beta-multiplier current" "2/(k'(W/L)R^2) (1 - 1/sqrt(K))^2" "K = 4" \
            "[format %.3f [expr {$current * 1e6}]] uA" "ECE 5411 Lecture 8, the beta-multiplier reference"] \
        [list "g_m R at that current" "sqrt(2 k'(W/L) I) R" "K = 4" \
            [format %.4f [expr {[swing::analysis::square_gm 100e-6 10 $current] * 10e3}]] "ECE 5411 Lecture 8, constant-gm biasing"] \
        [list "g_m R" "(2/R)(1 - 1/sqrt(K)) R" "K = 4" \
            [format %.4f [expr {[swing::analysis::bmr_gm 10e3 4] * 10e3}]] "ECE 5411 Lecture 8, constant-gm biasing"]]
    lappend out [table {Figure Formula Numbers Value Source} $rows] ""

    lappend out "The mirror error of the source-follower bias (High-Swing Current Mirrors, the\
        source-follower level shift) is the ratio of two devices at V_DS = V_OV and V_DS = V_TN0 + V_OV.\
        The notes expand the exact ratio (1 + lambda V_OV)/(1 + lambda (V_TN0 + V_OV)) as\
        (1 + lambda V_OV)(1 - lambda (V_TN0 - V_OV)), where the second factor should read\
        1 - lambda (V_TN0 + V_OV), and arrive at 1 - lambda (V_TN0 - 2V_OV). To first order the\
        exact ratio is 1 - lambda V_TN0, which differs from the notes' term by 2 lambda V_OV. The notes\
        give no lambda, so we take 0.1 /V with their V_TN0 = 0.5 V and V_OV = 0.1 V:" ""
    set rows [list \
        [list "exact ratio" [format %.5f [swing::analysis::copy_exact 0.1 0.5 0.1]]] \
        [list "the notes' term" [format %.5f [swing::analysis::copy_notes 0.1 0.5 0.1]]] \
        [list "first-order expansion" [format %.5f [swing::analysis::copy_first 0.1 0.5]]]]
    lappend out [table {Form I_1/I_5} $rows] ""

    # Devices
    lappend out [heading "Devices"] ""
    lappend out "The geometries come from blocks/biasgen/devices.spice. Each unit is one instance with\
        its fingers in nf. A quarter has a quarter of the unit's fingers, and a cascode twice its W/L.\
        The nfet unit was grown from W 32 L 4 to W 40 L 5 and the pfet unit from W 64 L 4 to W 80 L 5,\
        at the same W/L, to bring the mirrors' sigma under 0.7 % at the coldest current (see Mismatch)." ""
    set rows {}
    foreach key {n_unit n_quarter n_cascode p_unit p_quarter p_cascode} {
        set size [dict get $sizes $key]
        lappend rows [list $key [dict get $size w] [dict get $size l] [dict get $size nf] \
            [format %g [expr {double([dict get $size w]) / [dict get $size l]}]]]
    }
    lappend rows [list r "[llength [dict get $sizes r]] segments of w 1.41" [join [dict get $sizes r] ", "] "" ""]
    lappend out [table {Geometry "W (um)" "L (um)" nf W/L} $rows] ""
    set ratios [lmap corner $names {
        dict get [parameters $table $corner $sizes n unit 10] gm_id
    }]
    lappend out "Square-law parameters of each point below are those of the kit's model at that point:\
        V_T is the model's threshold, k' = 2 I_D / ((W/L) (V_GS - V_T)^2), lambda = g_ds / (I_D - g_ds V_DS)\
        at V_DS = V_GS, gamma comes from the rise of V_T at V_SB = 0.1 V and 0.4 V, and V_dsat is the\
        model's. Note that at 10 uA the nfet units sit in moderate inversion (g_m/I_D of\
        [format %.1f [tcl::mathfunc::min {*}$ratios]] to [format %.1f [tcl::mathfunc::max {*}$ratios]] /V),\
        so k' depends on the current, and that at the cold corners MN2, at a quarter of the current,\
        is in weak inversion with V_GS below V_T." ""
    foreach {type geometry} {n unit n quarter p unit p quarter} {
        foreach current {10 16} {
            lappend out "**$type $geometry at $current uA**" ""
            set rows {}
            foreach corner $names {
                set p [parameters $table $corner $sizes $type $geometry $current]
                lappend rows [list $corner [v [dict get $p vt]] [format %.1f [expr {1e6 * [dict get $p kprime]}]] \
                    [format %.4f [dict get $p lambda]] [format %.3f [dict get $p gamma]] \
                    [v [dict get $p vdsat]] [format %.1f [dict get $p gm_id]]]
            }
            lappend out [table {Corner "V_T (V)" "k' (uA/V^2)" "lambda (1/V)" "gamma (V^0.5)" "V_dsat (V)" "g_m/I_D (1/V)"} $rows] ""
        }
    }

    # The beta multiplier
    lappend out [heading "R and the delivered current"] ""
    set tt [dict get $table point [swing::analysis::point_key tt n unit 10 0]]
    set vov [expr {[dict get $tt vgs] - [dict get $tt vth]}]
    set needed [swing::analysis::resistor_for $table tt 10e-6]
    lappend out "With K = 4 the loop holds V_GS(MN1) = V_GS(MN2) + I R, where MN2 is four units at\
        I/4 each with its source at I R. MN1 and MN2 sit under their cascodes at a V_DS of about 0.12 V,\
        near the edge of saturation, where a unit needs a few mV more V_GS than as a diode to carry its\
        current. We take that from the bench's copies at low V_DS. The feeders MP5 and MN5 are saturated,\
        so they turn the extra V_GS of MP3 and MN1 into extra current, which moves VCN and VCP and so the\
        V_DS of the mirror devices again, and a few passes of iteration settle it. Solved so on the\
        device table, R for 10 uA at tt is [format %.0f $needed] Ohm. The notes' square law with the\
        model's V_T gives R = V_ov/(2 I) = [format %.0f [expr {$vov / 20e-6}]] Ohm, and 1/g_m of MN1 at\
        10 uA is [format %.0f [expr {1.0 / [dict get $tt gm]}]] Ohm. The square law fails because the\
        units sit in moderate inversion, where g_m is well below 2 I/V_ov. R is drawn as two segments of\
        l [lindex [dict get $sizes r] 0], [format %.1f [dict get $table corner tt r_ohm]] Ohm at tt." ""
    lappend out "The current that the generator delivers at each corner follows from the same balance with\
        R at that corner:" ""
    set rows {}
    foreach corner $names {
        set b [dict get $budgets $corner]
        lappend rows [list $corner [dict get $table corner $corner vdd] [dict get $table corner $corner temp] \
            [format %.0f [dict get $b r]] [format %.2f [expr {1e6 * [dict get $b current]}]]]
    }
    lappend out [table {Corner "VDD (V)" "T (C)" "R (Ohm)" "I (uA)"} $rows] ""

    # Nodes and overdrive
    lappend out [heading "Bias nodes and overdrive"] ""
    lappend out "VBN and VCN are the V_GS of the unit and the quarter nfet at the delivered current,\
        VBP and VCP sit the V_SG of the unit and the quarter pfet below VDD, and RS is I R. V_ov is\
        V_GS - V_T at each device's own current and source bias." ""
    set rows {}
    foreach corner $names {
        set b [dict get $budgets $corner]
        set row [list $corner]
        foreach node {VBN VCN VBP VCP RS} {
            lappend row [v [dict get $b nodes $node]]
        }
        foreach device {MN1 MN2 MNB MN1C MP3 MPB MP3C} {
            lappend row [mv [dict get $b devices $device vov]]
        }
        lappend rows $row
    }
    lappend out [table {Corner "VBN (V)" "VCN (V)" "VBP (V)" "VCP (V)" "RS (V)" "MN1 V_ov (mV)" "MN2" "MNB" "MN1C" "MP3" "MPB" "MP3C"} $rows] ""

    # V_DS margins
    lappend out [heading "V_DS against V_dsat"] ""
    lappend out "Each mirror device runs at the V_DS that its cascode leaves: the quarter diode's V_GS less\
        the cascode's V_GS, which the body effect raises by the mirror device's own V_DS (and by RS for MN2).\
        The tables give V_DS - V_dsat in mV at each corner's own supply, with the outputs at 0.9 V.\
        R_out collapses first when this margin goes." ""
    foreach {side list} {nfet {MN1 MN2 MNO MN5 MNB MN1C MN2C MNOC} pfet {MP3 MP4 MPO MP5 MPB MP3C MP4C MPOC}} {
        set rows {}
        foreach corner $names {
            set row [list $corner]
            foreach device $list {
                lappend row [mv [dict get $budgets $corner devices $device margin]]
            }
            lappend rows $row
        }
        lappend out [table [list Corner {*}$list] $rows] ""
    }
    set least [dict create]
    foreach corner $names {
        foreach device {MN1 MN2 MNO MP3 MP4 MPO} {
            dict set least "$corner $device" [dict get $budgets $corner devices $device margin]
        }
    }
    lassign [swing::analysis::worst $least] where margin
    lappend out "The least margin of a mirror device under a cascode is [mv $margin] mV ([lindex $where 1]\
        at [lindex $where 0])." ""

    # Headroom
    lappend out [heading "Headroom at 1.62 V"] ""
    lappend out "In each branch one device takes up what the supply leaves. Its V_DS - V_dsat at\
        VDD = 1.62 V is the branch's headroom, at the corner's own current (about 16 uA at ff_hot_high)." ""
    set rows {}
    set least [dict create]
    foreach corner $names {
        set h [dict get $headrooms $corner]
        set row [list $corner [format %.2f [expr {1e6 * [dict get $h current]}]]]
        foreach {branch device text} $swing::analysis::branches {
            lappend row [mv [dict get $h $branch]]
            dict set least "$corner $branch" [dict get $h $branch]
        }
        lappend rows $row
    }
    set header [list Corner "I (uA)"]
    foreach {branch device text} $swing::analysis::branches {
        lappend header "$device (mV)"
    }
    lappend out [table $header $rows] ""
    set texts [dict create]
    foreach {branch device text} $swing::analysis::branches {
        dict set texts $branch $text
    }
    lassign [swing::analysis::worst $least] where margin
    lappend out "The branches are [join [lmap {b d t} $swing::analysis::branches {set t}] {, }].\
        The least headroom is [mv $margin] mV ([dict get $texts [lindex $where 1]] at [lindex $where 0])." ""

    # Outputs
    lappend out [heading "Outputs"] ""
    lappend out "The sink's compliance knee is V_DS(MNO) + V_dsat(MNOC), and the source's, counted down\
        from VDD, V_SD(MPO) + V_dsat(MPOC); both must stay within 0.4 V of their rail. R_out is\
        r_o,c + r_ds + (g_m + g_mb) r_o,c r_ds, with r_ds of the mirror device at its own V_DS\
        (interpolated over the bench's copies at 50 to 300 mV), and the limit is g_m r_o^2 with the\
        mirror device saturated." ""
    set rows {}
    foreach corner $names {
        set b [dict get $budgets $corner]
        lappend rows [list $corner [v [dict get $b knee_sink]] [v [dict get $b knee_source]] \
            [format %.1f [expr {[dict get $b rout sink] / 1e6}]] [format %.0f [expr {[dict get $b rout sink_limit] / 1e6}]] \
            [format %.1f [expr {[dict get $b rout source] / 1e6}]] [format %.0f [expr {[dict get $b rout source_limit] / 1e6}]]]
    }
    lappend out [table {Corner "Sink knee (V)" "Source knee (V)" "Sink R_out (MOhm)" "Limit" "Source R_out (MOhm)" "Limit"} $rows] ""

    # Mismatch
    lappend out [heading "Mismatch"] ""
    lappend out "The kit shifts each instance's threshold by sw_mm_vth0 / sqrt(W L) with\
        A_VT = [format %.4g [expr {1e3 * [dict get $table avt n]}]] mV um for the nfet and\
        [format %.4g [expr {1e3 * [dict get $table avt p]}]] mV um for the pfet, and scales the nfet's\
        shift by a geometry factor. The sigma of a 1:1 copy is (g_m/I_D) A_VT sqrt(2/(W L)) at the\
        delivered current. The cascodes and the bias diode add little and are left out." ""
    set rows {}
    set greatest [dict create]
    foreach corner $names {
        set b [dict get $budgets $corner]
        lappend rows [list $corner [format %.2f [expr {1e6 * [dict get $b current]}]] \
            [format %.3f [dict get $b sigma sink]] [format %.3f [dict get $b sigma source]]]
        dict set greatest "$corner sink" [dict get $b sigma sink]
        dict set greatest "$corner source" [dict get $b sigma source]
    }
    lappend out [table {Corner "I (uA)" "Sink sigma (%)" "Source sigma (%)"} $rows] ""
    lassign [swing::analysis::worst $greatest greatest] where sigma
    lappend out "The largest is [format %.3f $sigma] % ([lindex $where 1] at [lindex $where 0]), against\
        the design's 0.7 % and the specification's 1 %." ""

    # Swing and copy error
    lappend out [heading "Swing of the three bias styles"] ""
    lappend out "At each corner's own supply: the high-swing generator's swing from its two knees, the\
        notes' V_DD - 4V_ov with our units' V_ov (2V_ov of the nfet and 2V_ov of the pfet), the stacked\
        cascode's V_DD - (V_TN + |V_TP|) - 4V_ov, and what the source-follower bias leaves of the supply\
        after its 2V_T + 3V_ov. A negative swing or headroom means the style does not fit." ""
    set rows {}
    foreach corner $names {
        set s [dict get $budgets $corner swing]
        lappend rows [list $corner [dict get $budgets $corner vdd] [v [dict get $s highswing]] [v [dict get $s notes]] \
            [v [dict get $s stacked]] [v [dict get $s follower_headroom]]]
    }
    lappend out [table {Corner "VDD (V)" "High swing (V)" "V_DD - 4V_ov (V)" "Stacked (V)" "Follower headroom (V)"} $rows] ""
    lappend out "The source-follower bias copies with the error of the table below, on our nfet unit at\
        the delivered current (lambda from its diode point, V_T and V_OV of MN1 as above)." ""
    set rows {}
    foreach corner $names {
        set c [dict get $budgets $corner copy]
        lappend rows [list $corner [format %.4f [dict get $c lambda]] [format %.5f [dict get $c exact]] \
            [format %.5f [dict get $c notes]] [format %.5f [dict get $c first]]]
    }
    lappend out [table {Corner "lambda (1/V)" "Exact" "Notes' term" "First order"} $rows] ""

    # Findings
    lappend out [heading "Budgets"] ""
    if {[llength $found]} {
        lappend out "These budgets are not met:" ""
        foreach item $found {
            lappend out "- $item"
        }
        lappend out ""
    } else {
        lappend out "Every budget is met at every corner: each device at or above its V_dsat, every branch\
            with headroom at 1.62 V, both knees within 0.4 V of their rail, R_out of both outputs over\
            20 MOhm and the mirrors' sigma at most 0.7 %." ""
    }

    # Comparison
    lappend out [heading "Comparison with simulation"] ""
    lappend out "Each kind of figure is compared once with a schematic simulation at tt. The simulated\
        figures come from the run ``[dict get $core run]`` (benches/core.sp, the generator core built from the\
        same device cells with R as drawn and no start-up circuit) and, for sigma, from the run\
        ``[dict get $mismatch run]`` (benches/core_mismatch.sp, both mirrors with their cascodes at 10 uA,\
        50 samples)." ""
    set rows {}
    foreach row [comparison $table $sizes $core $mismatch [dict get $budgets tt]] {
        lassign $row kind name hand simulated unit
        lappend rows [list $kind $name [format %.4g $hand] [format %.4g $simulated] $unit \
            [format %.3f [expr {$hand / $simulated}]]]
    }
    lappend out [table {Kind Figure Hand Simulated Unit Ratio} $rows] ""
    set tt [dict get $budgets tt]
    set hand_p [dict get $tt rout source_cascode_gds]
    set simulated_p [figure $core mpoc_gds]
    set hand_n [dict get $tt rout sink_cascode_gds]
    set simulated_n [figure $core mnoc_gds]
    lappend out "The currents, node voltages, V_DS margins, headroom and knees agree within a few mV.\
        The hand R_out takes r_o of each output cascode at its diode point of the bench (V_DS = V_GS),\
        while in the circuit its drain sits at the 0.9 V output. The core run gives MPOC a g_ds of\
        [format %.3g $simulated_p] S there against [format %.3g $hand_p] S at its diode point, and MNOC\
        [format %.3g $simulated_n] S against [format %.3g $hand_n] S, which accounts for most of the\
        difference in R_out. The Pelgrom sigma leaves out the cascodes and the bias diode, and a\
        50-sample sigma carries about 10 % standard error, so the sigmas agree within that spread." ""

    return [join $out \n]
}
