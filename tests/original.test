# The stand-in for signoff's original check on cells with no device

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT must point at the folder that holds sky130A"
}
set kit [file join $env(PDK_ROOT) sky130A]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root cells original.py]
set built [file join $root build gds]
set scratch [fileutil::maketempdir -prefix swing_original]

# Variants of a kit tap cell, which has tap and metal 1 but no device
exec $python [file join $root tests cases original variants.py] \
    [file join $kit libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds] \
    sky130_fd_sc_hd__tapvpwrvgnd_1 $scratch

# Exit status and output of one run
proc original {kit args} {
    global python script
    set status 0
    if {[catch {exec $python $script $kit {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc variant {name} {
    global scratch
    return [file join $scratch $name.gds]
}

# The guard rings of the grid, as make check-original takes them
set rings {}
foreach line [split [fileutil::cat [file join $root cells primitives.txt]] \n] {
    if {[string index [string trim $line] 0] ne "#" && [lindex $line 1] eq "guard_ring"} {
        lappend rings [file join $built [lindex $line 0].gds]
    }
}

test rings {} -body {
    lassign [original $kit {*}$rings] status output
    list [llength $rings] $status [regexp "^original: [llength $rings] cells, none equals a kit cell" $output]
} -result {5 0 1}

test kit-cell-copied {} -body {
    original $kit [variant same]
} -result {1 {original: copy_same equals sky130_fd_sc_hd.gds:sky130_fd_sc_hd__tapvpwrvgnd_1
original: copy_same equals sky130_fd_sc_hd.gds:sky130_fd_sc_hd__tap_1
original: 1 of 1 cells equal a kit cell}}

test kit-cell-turned-and-moved {} -body {
    lindex [original $kit [variant turned]] 0
} -result 1

# Same footprint, so the shapes are compared, and one is 5 nm off
test kit-cell-shifted-5nm {} -body {
    original $kit [variant shifted]
} -result {0 {original: 1 cells, none equals a kit cell (14 libraries, 5 of the same size compared)}}

test copy-after-ring {} -body {
    lassign [original $kit [file join $built ring_p.gds] [variant same]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {original: 1 of 2 cells equal a kit cell}}

test copy-before-ring {} -body {
    lassign [original $kit [variant same] [file join $built ring_p.gds]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {original: 1 of 2 cells equal a kit cell}}

test missing-file {} -body {
    original $kit [file join $scratch none.gds]
} -match glob -result {2 {original: no file *none.gds}}

test garbled-file {} -body {
    fileutil::writeFile [file join $scratch garbled.gds] "not a layout\n"
    original $kit [file join $scratch garbled.gds]
} -match glob -result {2 {original: *garbled.gds is not a readable GDS*}}

test no-compared-layer {} -body {
    original $kit [variant well_only]
} -match glob -result {2 {original: *well_only.gds has no diffusion, tap, poly or metal 1}}

test wrong-kit {} -body {
    original [file join $env(PDK_ROOT) nokit] [variant same]
} -match glob -result {2 {original: no kit library under */nokit/libs.ref}}

test no-cells {} -body {
    lindex [original $kit] 0
} -result 2

file delete -force $scratch
cleanupTests
