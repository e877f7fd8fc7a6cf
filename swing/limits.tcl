# Reader of signoff's limits files, for the subset of TOML they use: top-level keys and
# the array tables [[corner]] and [[spec]], each a list of `key = value` lines with a
# string, number or boolean value. Anything else is an error that names file and line.

# Text of a file, or an error that says whose file cannot be read
proc swing::read_text {path what} {
    if {![file readable $path]} {
        error "$what: cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# The commit of a checkout, as git describe names it, with -dirty for edits
proc swing::commit {root} {
    if {[catch {exec git -C $root describe --always --dirty --abbrev=7} text]} {
        error "cannot name the commit: $text"
    }
    return $text
}

# Lines of a text that are neither blank nor comments, each as {number line}
proc swing::content_lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend result [list $number $line]
        }
    }
    return $result
}

namespace eval swing::limits {
    variable tables {corner spec}
    variable corner_keys {name process vdd temp res cap}
    variable corner_needs {name process vdd temp}
}

# One value: a quoted string, a number or a boolean, with an optional comment after it
proc swing::limits::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> string]} {
        return $string
    }
    regsub {\s*#.*$} $text {} text
    if {$text in {true false}} {
        return $text
    }
    if {[string is double -strict $text] && ![regexp -nocase {inf|nan} $text]} {
        return $text
    }
    error "$where: cannot read the value '$text'"
}

# Returns a dict: top (dict of top-level keys), corner and spec (lists of dicts)
proc swing::limits::read {path} {
    variable tables
    variable corner_keys
    variable corner_needs

    set top [dict create]
    set found [dict create corner {} spec {}]
    set table ""
    set current {}
    foreach item [swing::content_lines [swing::read_text $path limits]] {
        lassign $item number text
        set where "$path:$number"
        if {[regexp {^\[\[(\w+)\]\]$} $text -> name]} {
            if {$name ni $tables} {
                error "$where: unknown table \[\[$name\]\]"
            }
            if {$table ne ""} {
                dict lappend found $table $current
            }
            set table $name
            set current [dict create _line $number]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key rest]} {
            error "$where: cannot read the line '$text'"
        }
        if {$table eq ""} {
            set target top
        } else {
            set target current
        }
        if {[dict exists [set $target] $key]} {
            error "$where: $key is given twice"
        }
        dict set $target $key [value $rest $where]
    }
    if {$table ne ""} {
        dict lappend found $table $current
    }

    # Corners: the keys that signoff needs, known keys only, names once
    set names {}
    foreach corner [dict get $found corner] {
        set where "$path:[dict get $corner _line]"
        foreach key $corner_needs {
            if {![dict exists $corner $key]} {
                error "$where: the corner has no $key"
            }
        }
        foreach key [dict keys $corner] {
            if {$key ne "_line" && $key ni $corner_keys} {
                error "$where: the corner has an unknown key $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$where: the corner's $key is no number"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "$where: corner $name is given twice"
        }
        lappend names $name
    }
    if {![llength $names]} {
        error "limits: $path has no corner"
    }
    foreach spec [dict get $found spec] {
        set where "$path:[dict get $spec _line]"
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "$where: the row has no $key"
            }
        }
    }

    return [dict create top $top corner [dict get $found corner] spec [dict get $found spec]]
}

# The corners of a limits file as a dict keyed by name, in the file's order
proc swing::limits::corners {path} {
    set result [dict create]
    foreach corner [dict get [read $path] corner] {
        dict unset corner _line
        dict set result [dict get $corner name] $corner
    }
    return $result
}

# The [[spec]] rows of a signoff configuration, whose other tables are passed over.
# A row's value may also be a list of strings on one line, such as its corners.
proc swing::limits::config_rows {path} {
    set rows {}
    set current {}
    set in_spec 0
    foreach item [swing::content_lines [swing::read_text $path configuration]] {
        lassign $item number text
        set where "$path:$number"
        if {[regexp {^\[\[?[\w.]+\]\]?$} $text]} {
            if {$in_spec} {
                lappend rows $current
            }
            set in_spec [expr {$text eq "\[\[spec\]\]"}]
            set current [dict create _line $number]
            continue
        }
        if {!$in_spec} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key rest]} {
            error "$where: cannot read the line '$text'"
        }
        if {[dict exists $current $key]} {
            error "$where: $key is given twice"
        }
        if {[regexp {^\[(.*)\]\s*(#.*)?$} [string trim $rest] -> inner]} {
            dict set current $key [lmap part [split $inner ,] {value $part $where}]
        } else {
            dict set current $key [value $rest $where]
        }
    }
    if {$in_spec} {
        lappend rows $current
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path:[dict get $row _line]: the row has no $key"
            }
        }
    }
    return $rows
}
