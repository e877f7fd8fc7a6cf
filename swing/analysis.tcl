# Hand analysis of the high-swing bias generator. The formulas of the two lecture
# notes are plain procs. Our design's budgets are worked out at each locked corner from
# the device table that the characterization bench prints: operating points are
# interpolated in current and source bias, and the beta multiplier and the cascodes'
# bias are solved for the current the generator delivers there.

namespace eval swing::analysis {
    # Grid of the characterization bench (benches/devices.sp)
    variable types {n p}
    variable geometries {unit quarter cascode}
    variable currents {1 1.5 2.5 4 6 10 16 20 25}
    variable biases {0 100 400}
    variable drains {50 75 100 125 150 175 200 250 300}
    variable figures {vgs vth vdsat gm gds gmbs id}

    # Budgets of the design, in V, Ohm and percent
    variable low_vdd 1.62
    variable output_v 0.9
    variable knee_max 0.4
    variable rout_min 20e6
    variable sigma_max 0.7
}

# Formulas of the notes

# High-Swing Current Mirrors, the cascode amplifier's swing
proc swing::analysis::high_swing {vdd vov} {
    expr {$vdd - 4.0 * $vov}
}

# High-Swing Current Mirrors, the cascode current source bias generator
proc swing::analysis::stacked_swing {vdd vtn vtp vov} {
    expr {$vdd - ($vtn + abs($vtp)) - 4.0 * $vov}
}

# High-Swing Current Mirrors, the source-follower level shift: V_D6 = 2V_T + 3V_OV
proc swing::analysis::follower_headroom {vt vov} {
    expr {2.0 * $vt + 3.0 * $vov}
}

# ECE 5411 Lecture 8, the desired current of the beta multiplier
proc swing::analysis::bmr_current {kprime wl r k} {
    if {$kprime <= 0 || $wl <= 0 || $r <= 0 || $k <= 1} {
        error "bmr_current: k', W/L and R must be above 0 and K above 1"
    }
    expr {2.0 / ($kprime * $wl * $r * $r) * (1.0 - 1.0 / sqrt($k)) ** 2}
}

# ECE 5411 Lecture 8, constant-gm biasing: g_m1 = (2/R)(1 - 1/sqrt(K))
proc swing::analysis::bmr_gm {r k} {
    if {$r <= 0 || $k <= 1} {
        error "bmr_gm: R must be above 0 and K above 1"
    }
    expr {2.0 / $r * (1.0 - 1.0 / sqrt($k))}
}

# Square law: g_m = sqrt(2 k' (W/L) I_D)
proc swing::analysis::square_gm {kprime wl current} {
    expr {sqrt(2.0 * $kprime * $wl * $current)}
}

# High-Swing Current Mirrors, the mirror error of the source-follower bias: the
# exact ratio I_1/I_5, the notes' term and the first-order expansion of the exact ratio
proc swing::analysis::copy_exact {lambda vt vov} {
    expr {(1.0 + $lambda * $vov) / (1.0 + $lambda * ($vt + $vov))}
}

proc swing::analysis::copy_notes {lambda vt vov} {
    expr {1.0 - $lambda * ($vt - 2.0 * $vov)}
}

proc swing::analysis::copy_first {lambda vt} {
    expr {1.0 - $lambda * $vt}
}

# Numbers

proc swing::analysis::number {text where} {
    if {![string is double -strict $text] || [regexp -nocase {inf|nan} $text]} {
        error "$where: '$text' is no finite number"
    }
    return $text
}

# Bench name of a current in uA (1.5 is 1p5)
proc swing::analysis::token {current} {
    string map {. p} $current
}

# Linear interpolation in x, or in ln x when scale is log; no extrapolation
proc swing::analysis::interpolate {xs ys x what {scale linear}} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-9 * abs($last - $first)}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "$what: $x lies outside the table's $first to $last"
    }
    for {set i 1} {$i < [llength $xs] - 1 && $x > [lindex $xs $i]} {incr i} {}
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    if {$scale eq "log"} {
        set t [expr {log($x / double($x0)) / log($x1 / double($x0))}]
    } else {
        set t [expr {($x - $x0) / double($x1 - $x0)}]
    }
    expr {$y0 + $t * ($y1 - $y0)}
}

# Root of a monotonic function between lo and hi, by bisection
proc swing::analysis::bisect {function lo hi what} {
    set flo [{*}$function $lo]
    set fhi [{*}$function $hi]
    if {$flo == 0} {
        return $lo
    }
    if {$fhi == 0} {
        return $hi
    }
    if {($flo < 0) == ($fhi < 0)} {
        error "$what: no solution between $lo and $hi"
    }
    for {set step 0} {$step < 48} {incr step} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set fmid [{*}$function $mid]
        if {($fmid < 0) == ($flo < 0)} {
            set lo $mid
            set flo $fmid
        } else {
            set hi $mid
        }
    }
    expr {0.5 * ($lo + $hi)}
}

# Body effect. A rise of V_T (or of V_GS at a fixed current) of d100 at V_SB = 0.1 V and
# d400 at 0.4 V gives gamma and 2 phi_F of gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F)).
# The ratio d400/d100 runs from 2 (2 phi_F near 0) to 4 (2 phi_F large).
proc swing::analysis::body_ratio {twophi} {
    expr {(sqrt($twophi + 0.4) - sqrt($twophi)) / (sqrt($twophi + 0.1) - sqrt($twophi))}
}

proc swing::analysis::body_fit {d100 d400 what} {
    variable fits
    if {[info exists fits($d100,$d400)]} {
        return $fits($d100,$d400)
    }
    if {$d100 <= 0 || $d400 <= $d100} {
        error "$what: the body-effect rises $d100 and $d400 V cannot be fitted"
    }
    set ratio [expr {double($d400) / $d100}]
    if {$ratio <= 2.0 || $ratio >= 4.0} {
        error "$what: the body-effect rises $d100 and $d400 V cannot be fitted (ratio $ratio)"
    }
    set twophi [bisect [list apply {{ratio x} {
        expr {[swing::analysis::body_ratio [expr {exp($x)}]] - $ratio}
    }} $ratio] [expr {log(1e-6)}] [expr {log(1e4)}] $what]
    set twophi [expr {exp($twophi)}]
    set gamma [expr {$d100 / (sqrt($twophi + 0.1) - sqrt($twophi))}]
    set fits($d100,$d400) [list $gamma $twophi]
}

proc swing::analysis::body_rise {gamma twophi vsb} {
    expr {$gamma * (sqrt($twophi + $vsb) - sqrt($twophi))}
}

# Device table

proc swing::analysis::point_key {corner type geometry current bias} {
    list $corner $type $geometry $current $bias
}

# Reads the `name = number` lines of each corner's run log of the devices bench and
# writes the device table. The mismatch constants come from the kit's models.
proc swing::analysis::collect {logdir corners out header kit_models} {
    variable types
    variable geometries
    variable currents
    variable biases
    variable drains
    variable figures

    set lines $header
    foreach {type name} {n nfet p pfet} {
        lappend lines "avt $type [mismatch_constant $kit_models sky130_fd_pr__${name}_01v8]"
    }
    foreach corner [dict keys $corners] {
        set path [file join $logdir $corner run.log]
        if {![file readable $path]} {
            error "collect: no run log of corner $corner ($path)"
        }
        set printed [dict create]
        set number 0
        foreach line [split [swing::read_text $path collect] \n] {
            incr number
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                if {[dict exists $printed $name]} {
                    error "$path:$number: $name is printed twice"
                }
                dict set printed $name [number $value "$path:$number"]
            }
        }

        set vdd [dict get $corners $corner vdd]
        set temp [dict get $corners $corner temp]
        lappend lines "corner $corner vdd $vdd temp $temp r_ohm [take printed r_ohm $path]"
        foreach type $types {
            foreach geometry $geometries {
                foreach current $currents {
                    foreach bias $biases {
                        set row [list point $corner $type $geometry $current $bias]
                        foreach figure $figures {
                            lappend row [take printed ${type}_${geometry}_[token $current]_sb${bias}_$figure $path]
                        }
                        lappend lines [join $row " "]
                    }
                }
            }
            foreach current $currents {
                foreach drain $drains {
                    set prefix ${type}_unit_[token $current]_vds${drain}
                    lappend lines [join [list drain $corner $type $current $drain \
                        [take printed ${prefix}_gds $path] [take printed ${prefix}_id $path]] " "]
                }
            }
        }
        if {[dict size $printed]} {
            error "collect: $path prints figures the table has no place for: [lrange [dict keys $printed] 0 4]"
        }
    }

    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

# Removes a printed figure from the dict and returns it
proc swing::analysis::take {dictname name path} {
    upvar 1 $dictname printed
    if {![dict exists $printed $name]} {
        error "collect: $path does not print $name"
    }
    set value [dict get $printed $name]
    dict unset printed $name
    return $value
}

# sw_mm_vth0 of a device in the kit's models_global.spice, in V um
proc swing::analysis::mismatch_constant {path device} {
    set text [swing::read_text $path collect]
    if {![regexp "\\+\\s*sw_mm_vth0_${device}\\s*=\\s*(\\S+)" $text -> value]} {
        error "collect: $path gives no sw_mm_vth0 of $device"
    }
    number $value $path
}

# Reads the device table into a dict: run, commit, avt (by type), corner (by name:
# vdd temp r_ohm), point (by corner type geometry current bias: a dict of figures)
# and drain (by corner type current drain: gds id)
proc swing::analysis::read_table {path} {
    variable types
    variable geometries
    variable currents
    variable biases
    variable drains
    variable figures

    set table [dict create avt {} corner {} point {} drain {}]
    foreach item [swing::content_lines [swing::read_text $path "device table"]] {
        lassign $item number line
        set where "$path:$number"
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        switch -- $kind {
            run - commit {
                if {[dict exists $table $kind]} {
                    error "$where: $kind is given twice"
                }
                dict set table $kind [string trim [string range $line [string length $kind] end]]
            }
            avt {
                if {[llength $fields] != 3 || [lindex $fields 1] ni $types} {
                    error "$where: cannot read the line '$line'"
                }
                dict set table avt [lindex $fields 1] [number [lindex $fields 2] $where]
            }
            corner {
                if {[llength $fields] != 8 || [lindex $fields 2] ne "vdd" || [lindex $fields 4] ne "temp"
                        || [lindex $fields 6] ne "r_ohm"} {
                    error "$where: cannot read the line '$line'"
                }
                set name [lindex $fields 1]
                if {[dict exists $table corner $name]} {
                    error "$where: corner $name is given twice"
                }
                dict set table corner $name [dict create \
                    vdd [number [lindex $fields 3] $where] \
                    temp [number [lindex $fields 5] $where] \
                    r_ohm [number [lindex $fields 7] $where]]
            }
            point {
                if {[llength $fields] != 6 + [llength $figures]} {
                    error "$where: a point has [expr {6 + [llength $figures]}] fields, not [llength $fields]"
                }
                lassign $fields - corner type geometry current bias
                if {$type ni $types || $geometry ni $geometries || $current ni $currents || $bias ni $biases} {
                    error "$where: no such point of the bench: $type $geometry $current uA $bias mV"
                }
                set key [point_key $corner $type $geometry $current $bias]
                if {[dict exists $table point $key]} {
                    error "$where: the point $key is given twice"
                }
                set values [dict create]
                foreach figure $figures value [lrange $fields 6 end] {
                    dict set values $figure [number $value $where]
                }
                set id [dict get $values id]
                if {abs($id / ($current * 1e-6) - 1.0) > 1e-3} {
                    error "$where: the point carries $id A, not $current uA"
                }
                dict set table point $key $values
            }
            drain {
                if {[llength $fields] != 7} {
                    error "$where: a drain point has 7 fields, not [llength $fields]"
                }
                lassign $fields - corner type current drain gds id
                if {$type ni $types || $current ni $currents || $drain ni $drains} {
                    error "$where: no such drain point of the bench: $type $current uA $drain mV"
                }
                set key [list $corner $type $current $drain]
                if {[dict exists $table drain $key]} {
                    error "$where: the drain point $key is given twice"
                }
                dict set table drain $key [dict create gds [number $gds $where] id [number $id $where]]
            }
            default {
                error "$where: cannot read the line '$line'"
            }
        }
    }

    # Every corner holds the whole grid
    foreach need {run commit} {
        if {![dict exists $table $need]} {
            error "device table: $path names no $need"
        }
    }
    foreach type $types {
        if {![dict exists $table avt $type]} {
            error "device table: $path gives no mismatch constant of the $type device"
        }
    }
    if {![dict size [dict get $table corner]]} {
        error "device table: $path has no corner"
    }
    foreach corner [dict keys [dict get $table corner]] {
        foreach type $types {
            foreach geometry $geometries {
                foreach current $currents {
                    foreach bias $biases {
                        if {![dict exists $table point [point_key $corner $type $geometry $current $bias]]} {
                            error "device table: $path misses $type $geometry at $current uA and $bias mV at $corner"
                        }
                    }
                }
            }
            foreach current $currents {
                foreach drain $drains {
                    if {![dict exists $table drain [list $corner $type $current $drain]]} {
                        error "device table: $path misses the $type unit at $current uA and $drain mV of drain at $corner"
                    }
                }
            }
        }
    }
    foreach key [dict keys [dict get $table point]] {
        if {![dict exists $table corner [lindex $key 0]]} {
            error "device table: $path has points of corner [lindex $key 0], which it does not list"
        }
    }
    foreach key [dict keys [dict get $table drain]] {
        if {![dict exists $table corner [lindex $key 0]]} {
            error "device table: $path has drain points of corner [lindex $key 0], which it does not list"
        }
    }
    return $table
}

# The table must hold every locked corner at the locked supply and temperature
proc swing::analysis::check_corners {table corners} {
    foreach name [dict keys $corners] {
        if {![dict exists $table corner $name]} {
            error "device table: no corner $name"
        }
        foreach key {vdd temp} {
            set want [dict get $corners $name $key]
            set have [dict get $table corner $name $key]
            if {$want != $have} {
                error "device table: corner $name has $key $have, the limits $want"
            }
        }
    }
}

# The two grid currents around a current in uA, and where it lies between them in ln I
proc swing::analysis::bracket {current what} {
    variable currents
    set first [lindex $currents 0]
    set last [lindex $currents end]
    if {$current < $first * (1 - 1e-9) || $current > $last * (1 + 1e-9)} {
        error "$what: [format %.4g $current] uA lies outside the table's $first to $last uA"
    }
    for {set i 1} {$i < [llength $currents] - 1 && $current > [lindex $currents $i]} {incr i} {}
    set low [lindex $currents [expr {$i - 1}]]
    set high [lindex $currents $i]
    list $low $high [expr {log($current / double($low)) / log($high / double($low))}]
}

# Figures of one grid point at a source bias: V_GS and V_T through the body-effect fit,
# the others linear between the bias points (and on past 0.4 V along the last segment)
proc swing::analysis::at_bias {table corner type geometry grid vsb what} {
    set p0 [dict get $table point [point_key $corner $type $geometry $grid 0]]
    set p100 [dict get $table point [point_key $corner $type $geometry $grid 100]]
    set p400 [dict get $table point [point_key $corner $type $geometry $grid 400]]
    set result [dict create]
    foreach figure {vgs vth} {
        set base [dict get $p0 $figure]
        lassign [body_fit [expr {[dict get $p100 $figure] - $base}] \
            [expr {[dict get $p400 $figure] - $base}] "$what, $figure at $grid uA"] gamma twophi
        dict set result $figure [expr {$base + [body_rise $gamma $twophi $vsb]}]
    }
    foreach figure {vdsat gm gds gmbs} {
        set y0 [dict get $p0 $figure]
        set y100 [dict get $p100 $figure]
        set y400 [dict get $p400 $figure]
        if {$vsb <= 0.1} {
            dict set result $figure [expr {$y0 + $vsb / 0.1 * ($y100 - $y0)}]
        } else {
            dict set result $figure [expr {$y100 + ($vsb - 0.1) / 0.3 * ($y400 - $y100)}]
        }
    }
    return $result
}

# Operating point of a geometry at a current in A and a source bias in V: vgs, vth,
# vdsat, gm, gds and gmbs. Over current, voltages are interpolated in ln I and
# conductances in ln g against ln I. The source bias may reach past the table's
# 0.4 V up to limit.
proc swing::analysis::op {table corner type geometry current vsb {limit 0.6}} {
    set what "$type $geometry at $corner"
    if {$vsb < 0 || $vsb > $limit + 1e-9} {
        error "$what: a source bias of $vsb V lies outside 0 to $limit V"
    }
    lassign [bracket [expr {$current * 1e6}] $what] low high t
    set a [at_bias $table $corner $type $geometry $low $vsb $what]
    set b [at_bias $table $corner $type $geometry $high $vsb $what]
    set result [dict create]
    foreach figure {vgs vth vdsat} {
        dict set result $figure [expr {[dict get $a $figure] + $t * ([dict get $b $figure] - [dict get $a $figure])}]
    }
    foreach figure {gm gds gmbs} {
        set ya [expr {log([dict get $a $figure])}]
        set yb [expr {log([dict get $b $figure])}]
        dict set result $figure [expr {exp($ya + $t * ($yb - $ya))}]
    }
    return $result
}

# A unit's figure at a grid current and a low drain voltage, from its copies at 50 to
# 300 mV with the diode point above them, linear in V_DS
proc swing::analysis::at_drain {table corner type grid vds figure what} {
    variable drains
    set xs {}
    set ys {}
    foreach drain $drains {
        lappend xs [expr {$drain / 1000.0}]
        lappend ys [dict get $table drain [list $corner $type $grid $drain] $figure]
    }
    set diode [dict get $table point [point_key $corner $type unit $grid 0]]
    lappend xs [dict get $diode vgs]
    lappend ys [dict get $diode $figure]
    interpolate $xs $ys $vds "$what, V_DS at $grid uA"
}

# Output conductance of a unit at a current and a low drain voltage, linear in V_DS
# between the copies and ln g against ln I between currents
proc swing::analysis::unit_gds {table corner type current vds} {
    set what "$type unit at $corner"
    lassign [bracket [expr {$current * 1e6}] $what] low high t
    set ya [expr {log([at_drain $table $corner $type $low $vds gds $what])}]
    set yb [expr {log([at_drain $table $corner $type $high $vds gds $what])}]
    expr {exp($ya + $t * ($yb - $ya))}
}

# Sizes of the generator's geometries from the device cells: w, l and nf by geometry
# (n_unit ...), and the resistor's segments
proc swing::analysis::sizes {path} {
    set text [swing::read_text $path sizes]

    set result [dict create]
    foreach type {n p} {
        foreach geometry {unit quarter cascode} {
            set cell dev_${type}_$geometry
            if {![regexp "\\.subckt $cell \[^\\n\]*\\n(\[^\\n\]*)\\n\\.ends" $text -> device]} {
                error "sizes: $path has no one-device subcircuit $cell"
            }
            set size [dict create]
            foreach key {w l nf} {
                if {![regexp "\\m$key=(\\S+)" $device -> value]} {
                    error "sizes: $cell in $path gives no $key"
                }
                dict set size $key [number $value "$path, $cell"]
            }
            dict set result ${type}_$geometry $size
        }
    }
    if {![regexp {\.subckt dev_r [^\n]*\n(.*?)\.ends} $text -> body]} {
        error "sizes: $path has no subcircuit dev_r"
    }
    set segments [regexp -all -inline {sky130_fd_pr__res_xhigh_po_1p41 l=(\S+)} $body]
    if {![llength $segments]} {
        error "sizes: dev_r in $path has no res_xhigh_po_1p41 segment"
    }
    dict set result r [lmap {- l} $segments {number $l "$path, dev_r"}]
    return $result
}

# Extra V_GS that a unit needs to carry its current at a low V_DS, where it sits near
# the edge of saturation: (I - I_D(V_DS))/g_m, with I_D(V_DS) from the copies at the
# diode's V_GS, taken over current in ln I
proc swing::analysis::lift {table corner type current vds} {
    set what "$type unit at $corner"
    lassign [bracket [expr {$current * 1e6}] $what] low high t
    set lifts {}
    foreach grid [list $low $high] {
        set diode [dict get $table point [point_key $corner $type unit $grid 0]]
        set amps [expr {$grid * 1e-6}]
        if {$vds >= [dict get $diode vgs]} {
            lappend lifts 0.0
        } else {
            set id [at_drain $table $corner $type $grid $vds id $what]
            lappend lifts [expr {($amps - $id) / [dict get $diode gm]}]
        }
    }
    lassign $lifts a b
    expr {$a + $t * ($b - $a)}
}

# V_DS of a mirror device under its cascode: x = top - V_GS(cascode at V_SB = base + x)
proc swing::analysis::under_cascode {table corner type current top base {limit 0.6}} {
    set hi [expr {$limit - $base}]
    bisect [list apply {{table corner type current top base limit x} {
        set cascode [swing::analysis::op $table $corner $type cascode $current [expr {$base + $x}] $limit]
        expr {$x - ($top - [dict get $cascode vgs])}
    }} $table $corner $type $current $top $base $limit] 0.0 $hi "V_DS under the $type cascode at $corner"
}

# Bias of the generator at a beta-multiplier current I: the nodes, the V_DS of the
# mirror devices under their cascodes, and the currents of the feeders MP5 and MN5.
# MN1 and MP3 sit near the edge of saturation and need a little more V_GS than as
# diodes; the feeders are saturated and copy that as extra current, which moves VCN and
# VCP and so the V_DS of MN1 and MP3 again. A few passes settle it.
proc swing::analysis::solve {table corner current r vdd} {
    set quarter [expr {$current / 4.0}]
    set rs [expr {$current * $r}]
    set n_unit [op $table $corner n unit $current 0]
    set p_unit [op $table $corner p unit $current 0]

    set lift_n 0.0
    set lift_p 0.0
    for {set pass 0} {$pass < 20} {incr pass} {
        set feed_p [expr {$current + [dict get $p_unit gm] * $lift_p}]
        set feed_n [expr {$current + [dict get $n_unit gm] * $lift_n}]
        set vcn [dict get [op $table $corner n quarter $feed_p 0] vgs]
        set vsg_quarter [dict get [op $table $corner p quarter $feed_n 0] vgs]
        set x1 [under_cascode $table $corner n $current $vcn 0]
        set x2 [under_cascode $table $corner n $quarter [expr {$vcn - $rs}] $rs]
        set xp [under_cascode $table $corner p $current $vsg_quarter 0]
        set next_n [lift $table $corner n $current $x1]
        set next_p [lift $table $corner p $current $xp]
        set change [expr {max(abs($next_n - $lift_n), abs($next_p - $lift_p))}]
        set lift_n $next_n
        set lift_p $next_p
        if {$change < 1e-7} {
            break
        }
    }
    if {$change >= 1e-7} {
        error "the bias at $corner and [expr {$current * 1e6}] uA does not settle"
    }

    dict create current $current rs $rs x1 $x1 x2 $x2 xp $xp \
        feed_n $feed_n feed_p $feed_p lift_n $lift_n lift_p $lift_p \
        lift_shared [lift $table $corner n $quarter $x2] \
        vbn [expr {[dict get $n_unit vgs] + $lift_n}] vcn $vcn \
        vbp [expr {$vdd - [dict get $p_unit vgs] - $lift_p}] vcp [expr {$vdd - $vsg_quarter}]
}

# The beta multiplier: MN1 (a unit) at I against MN2 (four units, I/4 each) with its
# source on R, K = 4
proc swing::analysis::bmr_balance {table corner r current} {
    set bias [solve $table $corner $current $r 1.8]
    set shared [op $table $corner n unit [expr {$current / 4.0}] [expr {$current * $r}]]
    expr {[dict get $bias vbn] - [dict get $shared vgs] - [dict get $bias lift_shared] - $current * $r}
}

# R that gives a current at a corner, with 10 to 100 mV across it
proc swing::analysis::resistor_for {table corner current} {
    bisect [list apply {{table corner current r} {
        swing::analysis::bmr_balance $table $corner $r $current
    }} $table $corner $current] [expr {0.01 / $current}] [expr {0.1 / $current}] "R for [expr {$current * 1e6}] uA at $corner"
}

# Current that the generator delivers at a corner with the resistance R, with room in
# the table for MN2's quarter and the feeders' extra current, and at most 0.1 V on R
proc swing::analysis::delivered {table corner r} {
    variable currents
    set lo [expr {4e-6 * [lindex $currents 0]}]
    set hi [expr {min(0.8e-6 * [lindex $currents end], 0.1 / $r)}]
    bisect [list apply {{table corner r current} {
        swing::analysis::bmr_balance $table $corner $r $current
    }} $table $corner $r] $lo $hi "the current at $corner"
}

# Every budget of the design at one corner, at its own supply or at vdd, and at the
# current it delivers unless one is given
proc swing::analysis::budget {table corner sizes {vdd {}} {current {}}} {
    variable output_v
    if {$vdd eq ""} {
        set vdd [dict get $table corner $corner vdd]
    }
    set r [dict get $table corner $corner r_ohm]
    if {$current eq ""} {
        set current [delivered $table $corner $r]
    }
    set quarter_current [expr {$current / 4.0}]
    set bias [solve $table $corner $current $r $vdd]
    dict with bias {}

    set n_unit [op $table $corner n unit $current 0]
    set p_unit [op $table $corner p unit $current 0]
    set n_shared [op $table $corner n unit $quarter_current $rs]

    # A unit near the edge of saturation sits at the V_GS that would carry a little more
    # current in saturation; its V_dsat and r_ds are taken at that V_GS
    set n_at [expr {$current + [dict get $n_unit gm] * $lift_n}]
    set p_at [expr {$current + [dict get $p_unit gm] * $lift_p}]
    set n_lifted [op $table $corner n unit $n_at 0]
    set p_lifted [op $table $corner p unit $p_at 0]
    set shared_lifted [op $table $corner n unit \
        [expr {$quarter_current + [dict get $n_shared gm] * $lift_shared}] $rs]
    set n_feed [op $table $corner n unit $feed_n 0]
    set p_feed [op $table $corner p unit $feed_p 0]
    set n_quarter [op $table $corner n quarter $feed_p 0]
    set p_quarter [op $table $corner p quarter $feed_n 0]
    set n_cascode [op $table $corner n cascode $current $x1]
    set n2_cascode [op $table $corner n cascode $quarter_current [expr {$rs + $x2}]]
    set p_cascode [op $table $corner p cascode $current $xp]

    # Device, V_DS (a magnitude) and its operating point
    set rows [list \
        MN1 $x1 $n_lifted \
        MN2 $x2 $shared_lifted \
        MNO $x1 $n_lifted \
        MN5 $vcp $n_feed \
        MNB $vcn $n_quarter \
        MN1C [expr {$vbn - $x1}] $n_cascode \
        MN2C [expr {$vbp - $rs - $x2}] $n2_cascode \
        MNOC [expr {$output_v - $x1}] $n_cascode \
        MP3 $xp $p_lifted \
        MP4 $xp $p_lifted \
        MPO $xp $p_lifted \
        MP5 [expr {$vdd - $vcn}] $p_feed \
        MPB [expr {$vdd - $vcp}] $p_quarter \
        MP3C [expr {$vdd - $xp - $vbp}] $p_cascode \
        MP4C [expr {$vdd - $xp - $vbn}] $p_cascode \
        MPOC [expr {$vdd - $xp - $output_v}] $p_cascode]
    set devices [dict create]
    foreach {name vds point} $rows {
        set vdsat [dict get $point vdsat]
        dict set devices $name [dict create vds $vds vdsat $vdsat margin [expr {$vds - $vdsat}] \
            vov [expr {[dict get $point vgs] - [dict get $point vth]}]]
    }

    # Compliance knees, the source's as a distance from VDD
    set knee_sink [expr {$x1 + [dict get $n_cascode vdsat]}]
    set knee_source [expr {$xp + [dict get $p_cascode vdsat]}]

    # R_out: the cascode's r_o times its gain over the mirror device's r_ds at its own
    # V_DS, and the limit g_m r_o^2 with the mirror device saturated
    set rout [dict create]
    foreach {side type x cascode unit at} [list sink n $x1 $n_cascode $n_unit $n_at \
            source p $xp $p_cascode $p_unit $p_at] {
        set ro_cascode [expr {1.0 / [dict get $cascode gds]}]
        set ro_mirror [expr {1.0 / [unit_gds $table $corner $type $at $x]}]
        set gain [expr {([dict get $cascode gm] + [dict get $cascode gmbs]) * $ro_cascode}]
        dict set rout $side [expr {$ro_cascode + $ro_mirror + $gain * $ro_mirror}]
        dict set rout ${side}_limit [expr {[dict get $cascode gm] * $ro_cascode / [dict get $unit gds]}]
        dict set rout ${side}_mirror $ro_mirror
        dict set rout ${side}_cascode_gds [dict get $cascode gds]
    }

    set sigma [dict create sink [pelgrom $table $corner $sizes n $current] \
        source [pelgrom $table $corner $sizes p $current]]

    # Swing of each style, and the copy error of the source-follower bias on our units
    set vov_n [dict get $devices MN1 vov]
    set vov_p [dict get $devices MP3 vov]
    set vt_n [dict get $n_unit vth]
    set vt_p [dict get $p_unit vth]
    set swing [dict create \
        highswing [expr {$vdd - $knee_sink - $knee_source}] \
        notes [expr {$vdd - 2.0 * $vov_n - 2.0 * $vov_p}] \
        stacked [expr {$vdd - ($vt_n + $vt_p) - 2.0 * $vov_n - 2.0 * $vov_p}] \
        follower_headroom [expr {$vdd - [follower_headroom $vt_n $vov_n]}]]
    set lambda [lambda_of $n_unit $current]
    set copy [dict create lambda $lambda \
        exact [copy_exact $lambda $vt_n $vov_n] \
        notes [copy_notes $lambda $vt_n $vov_n] \
        first [copy_first $lambda $vt_n]]

    dict create corner $corner vdd $vdd current $current r $r feed_n $feed_n feed_p $feed_p \
        nodes [dict create VBN $vbn VCN $vcn VBP $vbp VCP $vcp RS $rs] \
        devices $devices knee_sink $knee_sink knee_source $knee_source \
        rout $rout sigma $sigma swing $swing copy $copy
}

# Pelgrom: sigma in percent of a 1:1 copy of units at a current, (g_m/I_D) A_VT
# sqrt(2/(W L)), with the nfet's geometry factor of the kit's threshold shift (its delvto)
proc swing::analysis::pelgrom {table corner sizes type current} {
    set size [dict get $sizes ${type}_unit]
    set w [expr {double([dict get $size w])}]
    set l [expr {double([dict get $size l])}]
    set factor 1.0
    if {$type eq "n"} {
        set factor [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    }
    set unit [op $table $corner $type unit $current 0]
    set sigma_vt [expr {[dict get $table avt $type] * $factor * sqrt(2.0 / ($w * $l))}]
    expr {100.0 * [dict get $unit gm] / $current * $sigma_vt}
}

# lambda of a diode point, from I_D = I_0 (1 + lambda V_DS)
proc swing::analysis::lambda_of {point current} {
    set gds [dict get $point gds]
    expr {$gds / ($current - $gds * [dict get $point vgs])}
}

# Branch headroom at the lowest supply: the margin over V_dsat of the device in each
# branch that takes up what the supply leaves
namespace eval swing::analysis {
    variable branches {
        bmr_left   MN2C "MP3 diode over MN2C, MN2 and R"
        bmr_right  MP4C "MP4 and MP4C over the MN1 diode"
        feed_vcn   MP5  "MP5 over the MNB diode"
        feed_vcp   MN5  "the MPB diode over MN5"
    }
}

proc swing::analysis::headroom {table corner sizes {current {}}} {
    variable low_vdd
    variable branches
    set low [budget $table $corner $sizes $low_vdd $current]
    set result [dict create current [dict get $low current]]
    foreach {branch device -} $branches {
        dict set result $branch [dict get $low devices $device margin]
    }
    return $result
}

# Budgets missed at one corner, given its budget and headroom dicts
proc swing::analysis::findings {budget headroom} {
    variable knee_max
    variable rout_min
    variable sigma_max
    variable branches
    variable low_vdd

    set corner [dict get $budget corner]
    set found {}
    dict for {name device} [dict get $budget devices] {
        if {[dict get $device margin] < 0} {
            lappend found [format "%s: %s runs at V_DS %.1f mV, %.1f mV below V_dsat" $corner $name \
                [expr {1e3 * [dict get $device vds]}] [expr {-1e3 * [dict get $device margin]}]]
        }
    }
    foreach {branch device text} $branches {
        set margin [dict get $headroom $branch]
        if {$margin < 0} {
            lappend found [format "%s: %s lacks %.1f mV of headroom at %.2f V" $corner $text \
                [expr {-1e3 * $margin}] $low_vdd]
        }
    }
    foreach side {sink source} {
        set knee [dict get $budget knee_$side]
        if {$knee > $knee_max} {
            lappend found [format "%s: the %s's compliance knee lies %.1f mV from its rail, past %.0f mV" \
                $corner $side [expr {1e3 * $knee}] [expr {1e3 * $knee_max}]]
        }
        set rout [dict get $budget rout $side]
        if {$rout < $rout_min} {
            lappend found [format "%s: the %s's R_out is %.2f MOhm, under %.0f MOhm" \
                $corner $side [expr {$rout / 1e6}] [expr {$rout_min / 1e6}]]
        }
        set sigma [dict get $budget sigma $side]
        if {$sigma > $sigma_max} {
            lappend found [format "%s: the %s mirror's sigma is %.3f %%, over %.1f %%" \
                $corner $side $sigma $sigma_max]
        }
    }
    return $found
}

# The corner of the least (or greatest) value in a dict of corner to value; the
# first in order wins a tie
proc swing::analysis::worst {values {sense least}} {
    if {$sense ni {least greatest}} {
        error "worst: sense must be least or greatest, not $sense"
    }
    if {![dict size $values]} {
        error "worst: no values"
    }
    set best ""
    dict for {corner value} $values {
        if {$best eq "" || ($sense eq "least" && $value < $bestvalue)
                || ($sense eq "greatest" && $value > $bestvalue)} {
            set best $corner
            set bestvalue $value
        }
    }
    list $best $bestvalue
}
