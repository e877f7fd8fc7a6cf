# Short form against full form of the generator's benches. Two signoff runs on one
# netlist, one in each form, are set side by side row by row: the largest difference
# of each row's figure over its corners and samples, where it falls, and the margin
# that the full form leaves there.

package require csv

namespace eval swing::shortform {
    variable header row,where,value,unit,netlist
}

# values.csv of a signoff run: row -> {unit UNIT places {{where value} ...}}
proc swing::shortform::read_values {path} {
    variable header
    set lines [split [string trimright [swing::read_text $path values] \n] \n]
    if {[lindex $lines 0] ne $header} {
        error "$path:1: not a values table of signoff: '[lindex $lines 0]'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$path:$number: cannot read the line '$line'"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "$path:$number: '$value' is no finite number"
        }
        if {![dict exists $values $row]} {
            dict set values $row [dict create unit $unit places {}]
        }
        set places [dict get $values $row places]
        if {[lsearch -exact -index 0 $places $where] >= 0} {
            error "$path:$number: $row at $where is given twice"
        }
        dict set values $row places [lappend places [list $where $value]]
    }
    if {![dict size $values]} {
        error "$path: no figure"
    }
    return $values
}

# Figures printed by the runs of one bench in a run folder: run -> figure -> value.
# Only runs whose name matches pattern are read.
proc swing::shortform::run_figures {folder bench pattern} {
    set found [dict create]
    foreach path [lsort [glob -nocomplain -directory [file join $folder spec $bench] -type d *]] {
        set run [file tail $path]
        if {![string match $pattern $run]} {
            continue
        }
        set text [swing::read_text [file join $path run.log] "$bench $run"]
        set figures [dict create]
        foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                error "$bench $run: $name = $value is no finite number"
            }
            dict set figures $name $value
        }
        dict set found $run $figures
    }
    if {![dict size $found]} {
        error "$folder: no $bench run named $pattern"
    }
    return $found
}

# Distance of a value from the nearer limit of a row, negative outside; "" for a row
# without a limit
proc swing::shortform::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# A row binds unless it is a stretch row or has no limit
proc swing::shortform::binding {row} {
    expr {!([dict exists $row stretch] && [dict get $row stretch] eq "true")
          && ([dict exists $row min] || [dict exists $row max])}
}

# Largest difference between two lists of {place value}, which must name the same
# places: {difference place short full}. Of equal differences the first in the full
# list is kept.
proc swing::shortform::worst {what short full} {
    set short_places [lsort [lmap pair $short {lindex $pair 0}]]
    set full_places [lsort [lmap pair $full {lindex $pair 0}]]
    if {$short_places ne $full_places} {
        error "$what: the short form has $short_places, the full form $full_places"
    }
    set by_place [dict create {*}[join $short]]
    set found {}
    foreach pair $full {
        lassign $pair place full_value
        set short_value [dict get $by_place $place]
        set difference [expr {abs($short_value - $full_value)}]
        if {![llength $found] || $difference > [lindex $found 0]} {
            set found [list $difference $place $short_value $full_value]
        }
    }
    return $found
}

# One line a row that either run measured: row, figure, unit, difference, where,
# short, full, margin (the full form's there) and binding. A row that one form measured and
# the other did not is an error.
proc swing::shortform::compare {rows short full} {
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set in_short [dict exists $short $name]
        set in_full [dict exists $full $name]
        if {!$in_short && !$in_full} {
            continue
        }
        if {!$in_short || !$in_full} {
            error "row $name: measured in the [expr {$in_short ? "short" : "full"}] form only"
        }
        lassign [worst "row $name" [dict get $short $name places] [dict get $full $name places]] \
            difference where short_value full_value
        lappend lines [dict create row $name figure [dict get $row figure] unit [dict get $full $name unit] \
            difference $difference where $where short $short_value full $full_value \
            margin [margin $row $full_value] binding [binding $row]]
    }
    if {![llength $lines]} {
        error "no row was measured in either form"
    }
    return $lines
}

# Rows that either run measured and the rows list lacks
proc swing::shortform::unknown_rows {rows short full} {
    set names [lmap row $rows {dict get $row name}]
    set unknown {}
    foreach name [lsort -unique [concat [dict keys $short] [dict keys $full]]] {
        if {$name ni $names} {
            lappend unknown $name
        }
    }
    return $unknown
}

# One line a figure of a sampled bench: the largest difference over the samples
proc swing::shortform::compare_samples {bench short full} {
    set lines {}
    set figures [lsort -unique [concat {*}[lmap {run values} [concat $full $short] {dict keys $values}]]]
    foreach figure $figures {
        set short_pairs {}
        set full_pairs {}
        dict for {run values} $full {
            if {![dict exists $values $figure]} {
                error "$bench $run: no $figure in the full form"
            }
            lappend full_pairs [list $run [dict get $values $figure]]
        }
        dict for {run values} $short {
            if {![dict exists $values $figure]} {
                error "$bench $run: no $figure in the short form"
            }
            lappend short_pairs [list $run [dict get $values $figure]]
        }
        lassign [worst "$bench $figure" $short_pairs $full_pairs] difference where short_value full_value
        lappend lines [dict create figure $figure difference $difference where $where \
            short $short_value full $full_value]
    }
    return $lines
}

# The share of the margin that a difference takes, in percent, or "" without a
# margin; a margin of zero or less leaves no room
proc swing::shortform::share {difference margin} {
    if {$margin eq ""} {
        return ""
    }
    if {$margin <= 0} {
        if {$difference > 0} {
            return inf
        }
        return 0.0
    }
    return [expr {100.0 * $difference / $margin}]
}

# Whether a line meets the study's bar: a binding row's difference within a tenth
# of its margin. Other rows return "".
proc swing::shortform::within {line} {
    if {![dict get $line binding]} {
        return ""
    }
    set margin [dict get $line margin]
    expr {$margin > 0 && [dict get $line difference] <= $margin / 10.0}
}

# Seconds of the spec and faults checks and the verdict of a signoff run's report
proc swing::shortform::seconds {path} {
    package require json
    set text [swing::read_text $path report]
    if {[catch {json::json2dict $text} report]} {
        error "$path: cannot read the report: $report"
    }
    set found [dict create]
    if {![dict exists $report verdict]} {
        error "$path: the report has no verdict"
    }
    dict set found verdict [dict get $report verdict]
    foreach check {spec faults} {
        if {![dict exists $report checks $check seconds]} {
            error "$path: the report has no seconds for $check"
        }
        set value [dict get $report checks $check seconds]
        if {![string is double -strict $value]} {
            error "$path: the seconds of $check, '$value', are no number"
        }
        dict set found $check $value
    }
    return $found
}

# A number for the table, in four significant digits
proc swing::shortform::number {value} {
    if {$value eq ""} {
        return ""
    }
    if {$value == 0} {
        return 0
    }
    format %.4g $value
}

# Caption and header row of a reStructuredText list-table
proc swing::shortform::table_head {caption columns} {
    set text ".. list-table:: $caption\n   :header-rows: 1\n\n"
    append text "   * - [lindex $columns 0]\n"
    foreach column [lrange $columns 1 end] {
        append text "     - $column\n"
    }
    return $text
}

# reStructuredText list-table of the row comparison
proc swing::shortform::rows_table {caption lines} {
    set text [table_head $caption {Bench Row {Worst difference} Where {Full form there}
        {Margin there} {Share of margin}}]
    foreach line $lines {
        set unit [dict get $line unit]
        set margin [dict get $line margin]
        set share [share [dict get $line difference] $margin]
        if {$margin eq ""} {
            set margin_text "no limit"
            set share_text ""
        } else {
            set margin_text "[number $margin] $unit"
            set share_text [expr {$share eq "inf" ? "all" : "[number $share] %"}]
        }
        if {![dict get $line binding]} {
            append share_text [expr {$share_text eq "" ? "stretch" : " (stretch)"}]
        }
        append text "   * - [lindex [split [dict get $line figure] .] 0]\n"
        append text "     - [dict get $line row]\n"
        append text "     - [number [dict get $line difference]] $unit\n"
        append text "     - [dict get $line where]\n"
        append text "     - [number [dict get $line full]] $unit\n"
        append text "     - $margin_text\n"
        append text "     - $share_text\n"
    }
    return $text
}

# reStructuredText list-table of the sample comparison of one bench
proc swing::shortform::samples_table {bench lines} {
    set text [table_head "Short form against full form, $bench bench, each figure's worst difference over the samples" \
        {Figure {Worst difference} Sample {Full form there}}]
    foreach line $lines {
        append text "   * - [dict get $line figure]\n"
        append text "     - [number [dict get $line difference]]\n"
        append text "     - [dict get $line where]\n"
        append text "     - [number [dict get $line full]]\n"
    }
    return $text
}
