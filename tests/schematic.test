# Generator schematic: junctions from the finger geometry, no m=, and the sizes of
# the device cells that the hand analysis characterized

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set schematic [fileutil::cat [file join $root blocks biasgen biasgen.spice]]
set cells [fileutil::cat [file join $root blocks biasgen devices.spice]]

# Instances of kit devices as name, model and a dict of parameters
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^(X\w+)\s+(?:\S+\s+)+?(sky130_fd_pr__\w+)\s+(.*)$} $line -> name model rest]} {
            continue
        }
        set parameters [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set parameters $key $value
        }
        lappend found [list $name $model $parameters]
    }
    return $found
}

# Drains on the inner strips, int((nf + 1) / 2) of them, and sources on the rest,
# each strip 0.29 um long
proc junctions {w nf} {
    set finger [expr {double($w) / $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    list [expr {$drains * $finger * 0.29}] [expr {$sources * $finger * 0.29}] \
        [expr {2 * $drains * ($finger + 0.29)}] [expr {2 * $sources * ($finger + 0.29)}]
}

set mos {}
foreach device [devices $schematic] {
    if {[string match *fet* [lindex $device 1]]} {
        lappend mos $device
    }
}

test schematic-1 {the schematic holds every device of the generator} -body {
    llength $mos
} -result 28

test schematic-2 {every MOS instance carries ad, as, pd and ps from its fingers} -body {
    set wrong {}
    foreach device $mos {
        lassign $device name model parameters
        lassign [junctions [dict get $parameters w] [dict get $parameters nf]] ad as pd ps
        foreach key {ad as pd ps} {
            if {abs([dict get $parameters $key] - [set $key]) > 1e-6} {
                lappend wrong "$name $key"
            }
        }
    }
    set wrong
} -result {}

test schematic-3 {no instance carries m=} -body {
    regexp -line {^X.*\sm=} $schematic
} -result 0

# Each mirror device has the geometry of one device cell
set roles {
    dev_n_unit {XMN1 XMN2_1 XMN2_2 XMN2_3 XMN2_4 XMN5 XMNO}
    dev_n_cascode {XMN1C XMN2C_1 XMN2C_2 XMN2C_3 XMN2C_4 XMNOC}
    dev_n_quarter {XMNB}
    dev_p_unit {XMP3 XMP4 XMP5 XMPO}
    dev_p_cascode {XMP3C XMP4C XMPOC}
    dev_p_quarter {XMPB}
}

proc geometry {parameters} {
    list [dict get $parameters w] [dict get $parameters l] [dict get $parameters nf]
}

test schematic-4 {the mirror devices have the sizes of the characterized device cells} -body {
    set wrong {}
    foreach {cell names} $roles {
        set lines [split $cells \n]
        set line [lindex $lines [expr {[lsearch -glob $lines ".subckt $cell *"] + 1}]]
        set want [geometry [lindex [devices $line] 0 2]]
        foreach device $mos {
            if {[lindex $device 0] in $names && [geometry [lindex $device 2]] ne $want} {
                lappend wrong [lindex $device 0]
            }
        }
    }
    set wrong
} -result {}

test schematic-5 {R is two xhigh_po segments of the length in dev_r} -body {
    set lengths {}
    foreach device [devices $schematic] {
        if {[lindex $device 1] eq "sky130_fd_pr__res_xhigh_po_1p41"} {
            lappend lengths [dict get [lindex $device 2] l]
        }
    }
    set want {}
    foreach device [devices $cells] {
        if {[lindex $device 1] eq "sky130_fd_pr__res_xhigh_po_1p41"} {
            lappend want [dict get [lindex $device 2] l]
        }
    }
    list $lengths [expr {$lengths eq $want}]
} -result {{2.0 2.0} 1}

cleanupTests
