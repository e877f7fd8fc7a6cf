# Output windows of the three-variant bench (benches/variants.sp). The bench writes
# each output sweep as a wrdata file with a voltage and current column pair for each
# style, starting at the 0.9 V operating point. These procs read the files back and
# find how far each output keeps its current within 2 % of its 0.9 V value.

namespace eval swing::sweep {
    # Column pairs of the bench's files, in order
    variable styles {stacked follower highswing}
    variable start_v 0.9
    variable window 0.02

    # An output that carries less than this share of the generator's own output at
    # 0.9 V has starved and has no window
    variable live 0.5
}

# Rows of a sweep file as {voltage {current ...}}, one current a style. The voltage
# columns must agree, the first row must be the 0.9 V point, and the voltage must
# run one way.
proc swing::sweep::read {path} {
    variable styles
    variable start_v
    set columns [expr {2 * [llength $styles]}]
    set rows {}
    foreach item [swing::content_lines [swing::read_text $path sweep]] {
        lassign $item number line
        set where "$path:$number"
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "$where: [llength $values] columns, not $columns"
        }
        set numbers [lmap value $values {expr {double([swing::analysis::number $value $where])}}]
        set voltage [lindex $numbers 0]
        set currents {}
        foreach {x y} $numbers {
            if {abs($x - $voltage) > 1e-9} {
                error "$where: the voltage columns differ ($voltage and $x V)"
            }
            if {$y < 0} {
                error "$where: a current of $y A; the bench writes magnitudes"
            }
            lappend currents $y
        }
        lappend rows [list $voltage $currents]
    }
    if {[llength $rows] < 2} {
        error "sweep: $path holds [llength $rows] points, too few for a sweep"
    }
    set first [lindex $rows 0 0]
    if {abs($first - $start_v) > 1e-9} {
        error "sweep: $path starts at $first V, not at the $start_v V operating point"
    }
    set sense [expr {[lindex $rows 1 0] > $first ? 1 : -1}]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set step [expr {[lindex $rows $i 0] - [lindex $rows [expr {$i - 1}] 0]}]
        if {$step * $sense <= 0} {
            error "sweep: $path does not run one way at point [expr {$i + 1}]"
        }
    }
    return $rows
}

# Edge of one style's window: walking away from 0.9 V, the voltage at which the
# current first leaves 2 % of its 0.9 V value, interpolated between the two points
# around it, or the sweep's last voltage where it never does
proc swing::sweep::edge {rows index} {
    variable window
    set start [lindex $rows 0 1 $index]
    if {$start <= 0} {
        error "sweep: no current at the operating point"
    }
    set previous_v [lindex $rows 0 0]
    set previous_error 0.0
    foreach row [lrange $rows 1 end] {
        lassign $row voltage currents
        set off [expr {abs([lindex $currents $index] / $start - 1.0)}]
        if {$off > $window} {
            return [expr {$previous_v + ($window - $previous_error) / ($off - $previous_error)
                * ($voltage - $previous_v)}]
        }
        set previous_v $voltage
        set previous_error $off
    }
    return $previous_v
}

# Figures of one run folder at a supply vdd: each style's sink vmin and source vmax
# and the swing between them, as {name value ...}, and notes for the outputs that
# starved. A starved sink reads vmin = VDD and a starved source vmax = 0 V, so that
# the style's swing comes out negative.
proc swing::sweep::figures {folder vdd} {
    variable styles
    variable live
    set vdd [swing::analysis::number $vdd "sweep: the supply"]
    set generator [lsearch -exact $styles highswing]
    set sinks [read [file join $folder sink_low.dat]]
    set sources [read [file join $folder source_high.dat]]
    foreach {rows sense} [list $sinks -1 $sources 1] {
        if {([lindex $rows 1 0] - [lindex $rows 0 0]) * $sense < 0} {
            error "sweep: the sink sweep must run down and the source sweep up from 0.9 V"
        }
    }

    set figures {}
    set notes {}
    set index 0
    foreach style $styles {
        set edges {}
        foreach {side rows name starved} [list sink $sinks vmin $vdd source $sources vmax 0.0] {
            set own [lindex $rows 0 1 $index]
            set reference [lindex $rows 0 1 $generator]
            if {$own < $live * $reference} {
                lappend notes [format "variants: the %s %s carries %.4g uA at 0.9 V against the generator's %.4g uA, so it has no window" \
                    $style $side [expr {1e6 * $own}] [expr {1e6 * $reference}]]
                set edge $starved
            } else {
                set edge [edge $rows $index]
            }
            lappend figures ${style}_${side}_${name}_v $edge
            lappend edges $edge
        }
        lappend figures ${style}_swing_v [expr {[lindex $edges 1] - [lindex $edges 0]}]
        incr index
    }
    list $figures $notes
}
