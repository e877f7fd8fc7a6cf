# Layout primitives for analog bias and output stages on SKY130 1.8 V devices.
# The planning code (rules, parameters, patterns, geometry, SPICE) is plain Tcl and runs
# in tclsh; only the painter in magic.tcl needs Magic, and it is called last, so a cell
# whose parameters or plan are wrong is never drawn or saved.

namespace eval swing {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules params pattern row spice magic primitives keepout ring array device passive structure limits analysis report sweep variants shortform} {
    source [file join $swing::home $part.tcl]
}

package provide swing 0.1
