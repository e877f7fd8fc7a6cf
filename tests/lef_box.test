# LEF boxes against the GDS that Magic writes, and the footprint that gives them

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root cells lef_box.py]
set gds [file join $root build gds]
set scratch [fileutil::maketempdir -prefix swing_lef_box]
set cells [lmap entry [swing::read_grid [file join $root cells primitives.txt]] {lindex $entry 0}]

# Exit status and output of one run
proc lef_box {lefdir gdsdir args} {
    global python script
    set status 0
    if {[catch {exec $python $script $lefdir $gdsdir {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# A copy of a committed LEF in its own folder, with ORIGIN and SIZE changed in nm
proc shifted_lef {name cell left bottom right top} {
    global root scratch
    set text [fileutil::cat [file join $root lef $cell.lef]]
    if {![regexp {ORIGIN (\S+) (\S+) ;} $text -> x y] || ![regexp {SIZE (\S+) BY (\S+) ;} $text -> width height]} {
        error "$cell.lef holds no ORIGIN or SIZE"
    }
    set x [expr {$x + $left / 1000.0}]
    set y [expr {$y + $bottom / 1000.0}]
    set width [expr {$width + ($left + $right) / 1000.0}]
    set height [expr {$height + ($bottom + $top) / 1000.0}]
    regsub {ORIGIN \S+ \S+ ;} $text [format {ORIGIN %.3f %.3f ;} $x $y] text
    regsub {SIZE \S+ BY \S+ ;} $text [format {SIZE %.3f BY %.3f ;} $width $height] text
    return [lef_text $name $cell $text]
}

proc lef_text {name cell text} {
    global scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    fileutil::writeFile [file join $dir $cell.lef] $text
    return $dir
}

proc last_line {output} {
    return [lindex [split $output \n] end]
}

# Every cell of the grid
test lef-box-grid {} -body {
    lassign [lef_box [file join $root lef] $gds {*}$cells] status output
    list $status [last_line $output]
} -result [list 0 "lef_box: [llength $cells] cells, every GDS inside its LEF"]

# The footprint is exact, so no LEF is larger than its GDS either
test lef-box-grid-tight {} -body {
    lassign [lef_box [file join $root lef] $gds {*}$cells] status output
    set loose {}
    foreach line [lrange [split $output \n] 0 end-1] {
        if {![regexp {^(\S+): LEF (.*) holds GDS (.*)$} $line -> cell lef box] || $lef ne $box} {
            lappend loose $line
        }
    }
    set loose
} -result {}

# The design review measured this GDS box before the fix
test lef-box-review-figure {} -body {
    set text [fileutil::cat [file join $root lef mirror_n_1_4.lef]]
    regexp {ORIGIN (\S+) (\S+) ;\s*SIZE (\S+) BY (\S+) ;} $text -> x y width height
    format {%.3f %.3f %.3f %.3f} [expr {-$x}] [expr {-$y}] [expr {$width - $x}] [expr {$height - $y}]
} -result {-2.045 -2.095 53.695 29.885}

# A LEF 5 nm short of the GDS on one side fails, 5 nm past it passes
foreach {side shift} {left {-5 0 0 0} bottom {0 -5 0 0} right {0 0 -5 0} top {0 0 0 -5}} {
    test lef-box-short-$side {} -body {
        lassign [lef_box [shifted_lef short_$side ring_p {*}$shift] $gds ring_p] status output
        list $status [regexp "reaches past the LEF .*: 0.005 um on the $side$" [lindex [split $output \n] 0]] [last_line $output]
    } -result {1 1 {lef_box: 1 of 1 cells fail}}

    test lef-box-wide-$side {} -body {
        set wide [lmap value $shift {expr {-$value}}]
        lassign [lef_box [shifted_lef wide_$side ring_p {*}$wide] $gds ring_p] status output
        list $status [last_line $output]
    } -result {0 {lef_box: 1 cells, every GDS inside its LEF}}
}

test lef-box-short-every-side {} -body {
    lassign [lef_box [shifted_lef short_all ring_p -5 -5 -5 -5] $gds ring_p] status output
    list $status [regexp {left, .* bottom, .* right, .* top$} [lindex [split $output \n] 0]]
} -result {1 1}

# One failing cell fails the run, whichever comes first
test lef-box-failing-first {} -body {
    set dir [shifted_lef mixed ring_p -5 0 0 0]
    file copy [file join $root lef ring_n.lef] $dir
    lassign [lef_box $dir $gds ring_p ring_n] status output
    list $status [last_line $output]
} -result {1 {lef_box: 1 of 2 cells fail}}

test lef-box-failing-last {} -body {
    lassign [lef_box [file join $scratch mixed] $gds ring_n ring_p] status output
    list $status [last_line $output]
} -result {1 {lef_box: 1 of 2 cells fail}}

# Missing and garbled inputs
test lef-box-no-lef {} -body {
    lassign [lef_box [file join $scratch none] $gds ring_p] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {ring_p: no LEF at *ring_p.lef}}

test lef-box-no-gds {} -body {
    lassign [lef_box [file join $root lef] [file join $scratch none] ring_p] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {ring_p: no GDS at *ring_p.gds}}

test lef-box-no-size {} -body {
    set text [fileutil::cat [file join $root lef ring_p.lef]]
    regsub {\n\s*SIZE [^\n]*} $text {} text
    lassign [lef_box [lef_text no_size ring_p $text] $gds ring_p] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {ring_p: *ring_p.lef holds 1 ORIGIN and 0 SIZE lines, not one each}}

test lef-box-two-sizes {} -body {
    set text [fileutil::cat [file join $root lef ring_p.lef]]
    regsub {(\n\s*SIZE [^\n]*)} $text {\1\1} text
    lassign [lef_box [lef_text two_sizes ring_p $text] $gds ring_p] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {ring_p: *ring_p.lef holds 1 ORIGIN and 2 SIZE lines, not one each}}

test lef-box-garbled-origin {} -body {
    set text [fileutil::cat [file join $root lef ring_p.lef]]
    regsub {ORIGIN \S+ } $text {ORIGIN 1.9.9 } text
    lassign [lef_box [lef_text garbled_origin ring_p $text] $gds ring_p] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {ring_p: *ring_p.lef: ORIGIN or SIZE value '1.9.9' is no number}}

test lef-box-other-macro {} -body {
    set dir [file join $scratch other_macro]
    file mkdir $dir
    file copy [file join $root lef ring_n.lef] [file join $dir ring_p.lef]
    lassign [lef_box $dir $gds ring_p] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {ring_p: *ring_p.lef holds the macros \['ring_n'\], not ring_p alone}}

test lef-box-other-gds {} -body {
    set dir [file join $scratch other_gds]
    file mkdir $dir
    file copy [file join $gds ring_n.gds] [file join $dir ring_p.gds]
    lassign [lef_box [file join $root lef] $dir ring_p] status output
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {ring_p: *ring_p.gds holds the top cells \['ring_n'\], not ring_p alone}}

test lef-box-garbled-gds {} -body {
    set dir [file join $scratch garbled_gds]
    file mkdir $dir
    fileutil::writeFile [file join $dir ring_p.gds] "no stream data\n"
    lassign [lef_box [file join $root lef] $dir ring_p] status output
    list $status [string match "ring_p: *ring_p.gds cannot be read: *" [lindex [split $output \n] 0]]
} -result {1 1}

test lef-box-no-cells {} -body {
    lassign [lef_box [file join $root lef] $gds] status output
    list $status $output
} -result {2 {usage: lef_box.py LEF_DIR GDS_DIR CELL ...}}

# The footprint grows the implants past diffusion and tap, and the resistor implant
# past an xhigh_po body to at least rpm.1a across
test footprint-diffusion {} -body {
    swing::footprint {{m1 0 0 1000 1000} {ndiff 100 100 900 900}}
} -result {-25 -25 1025 1025}

test footprint-tap-beyond-metal {} -body {
    swing::footprint {{psd -200 0 0 500} {m1 -300 100 800 200}}
} -result {-325 -125 800 625}

test footprint-larger-first {} -body {
    swing::footprint {{pdiff 0 0 2000 500} {nsd 0 0 1000 400}}
} -result {-125 -125 2125 625}

test footprint-larger-last {} -body {
    swing::footprint {{nsd 0 0 1000 400} {pdiff 0 0 2000 500}}
} -result {-125 -125 2125 625}

test footprint-wide-resistor {} -body {
    swing::footprint {{xres 0 0 1410 2030}}
} -result {-200 -200 1610 2230}

test footprint-narrow-resistor {} -body {
    swing::footprint {{xres 0 0 350 2030}}
} -result {-460 -460 810 2490}

test footprint-metal-alone {} -body {
    swing::footprint {{nwell -180 -180 500 500} {m2 0 0 100 900}}
} -result {-180 -180 500 900}

test footprint-no-shapes {} -body {
    swing::footprint {}
} -returnCodes error -result {swing: a footprint of no shapes}

file delete -force $scratch
cleanupTests
