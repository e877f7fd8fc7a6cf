# Parameter checks shared by every primitive

# Each spec entry is {name kind arguments}. Kinds:
#   enum  {value ...}
#   int   {least greatest}
#   ratio {least greatest}   whole parts of at least 1 joined by colons; the limits
#                            count the parts
#   um    {least greatest}   a length in um on the manufacturing grid;
#                            a least of "lmin" or "wmin" is the device's own
#   name  {}                 a net name: a letter, then letters, digits or underscores
#   names {}                 a list of such net names, which may be empty
# A parameter is required unless its entry gives a default as a fourth element, which
# is checked as a given value would be. The first fault found stops the cell with a
# message that names the cell and the parameter.
proc swing::parse_params {cell spec arguments} {
    if {[llength $arguments] % 2} {
        error "$cell: parameters must come in name and value pairs, got \"$arguments\""
    }
    set known {}
    foreach entry $spec {
        lappend known [lindex $entry 0]
    }
    set seen {}
    foreach {name value} $arguments {
        if {$name ni $known} {
            error "$cell: unknown parameter $name (known: [join $known {, }])"
        }
        if {$name in $seen} {
            error "$cell: parameter $name is given twice"
        }
        lappend seen $name
    }

    set values [dict create]
    foreach entry $spec {
        lassign $entry name kind limits
        set found 0
        foreach {given value} $arguments {
            if {$given eq $name} {
                set found 1
                break
            }
        }
        if {!$found && [llength $entry] > 3} {
            set value [lindex $entry 3]
            set found 1
        }
        if {!$found} {
            error "$cell: parameter $name is missing"
        }
        dict set values $name [check_value $cell $name $kind $limits $value $values]
    }
    return $values
}

proc swing::check_value {cell name kind limits value values} {
    switch -- $kind {
        enum {
            if {$value ni $limits} {
                error "$cell: parameter $name: \"$value\" is not one of [join $limits {, }]"
            }
            return $value
        }
        int {
            # plain decimal digits only: Tcl would read 0x10 as 16 and 010 as 8
            if {![regexp {^[0-9]+$} $value]} {
                error "$cell: parameter $name: \"$value\" is not a whole number"
            }
            scan $value %d value
            lassign $limits least greatest
            if {$value < $least} {
                error "$cell: parameter $name: $value is under the least allowed, $least"
            }
            if {$value > $greatest} {
                error "$cell: parameter $name: $value is over the greatest allowed, $greatest"
            }
            return $value
        }
        ratio {
            # whole numbers joined by colons, as in 1:1:4:1
            if {![regexp {^[0-9]+(:[0-9]+)+$} $value]} {
                error "$cell: parameter $name: \"$value\" is not a ratio of whole numbers such as 1:4"
            }
            lassign $limits least greatest
            set parts {}
            foreach part [split $value :] {
                scan $part %d part
                if {$part < 1} {
                    error "$cell: parameter $name: every part of $value must be at least 1"
                }
                lappend parts $part
            }
            if {[llength $parts] < $least} {
                error "$cell: parameter $name: $value has [llength $parts] parts, under the least allowed, $least"
            }
            if {[llength $parts] > $greatest} {
                error "$cell: parameter $name: $value has [llength $parts] parts, over the greatest allowed, $greatest"
            }
            return $parts
        }
        um {
            if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                error "$cell: parameter $name: \"$value\" is not a number"
            }
            lassign $limits least greatest
            set what "least allowed"
            if {$least in {lmin wmin}} {
                set type [dict get $values type]
                set what "[device $type model] minimum"
                set least [device $type $least]
            }
            if {$value < $least - 1e-9} {
                error "$cell: parameter $name: $value um is under the $what of $least um"
            }
            if {$value > $greatest + 1e-9} {
                error "$cell: parameter $name: $value um is over the greatest allowed, $greatest um"
            }
            set step [rulenm grid]
            if {abs($value * 1000.0 - round($value * 1000.0 / $step) * $step) > 1e-6} {
                error "$cell: parameter $name: $value um is off the [rule grid] um grid"
            }
            return $value
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$cell: parameter $name: \"$value\" is not a net name (a letter, then letters, digits or underscores)"
            }
            return $value
        }
        names {
            if {[catch {llength $value}]} {
                error "$cell: parameter $name: \"$value\" is not a list of net names"
            }
            foreach net $value {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                    error "$cell: parameter $name: \"$net\" is not a net name (a letter, then letters, digits or underscores)"
                }
            }
            return $value
        }
        default {
            error "swing: parameter $name of $cell has an unknown kind $kind"
        }
    }
}
