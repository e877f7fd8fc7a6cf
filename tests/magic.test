# The package loaded into Magic as in a designer's session, in batch mode

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT must point at the folder that holds sky130A"
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [fileutil::maketempdir -prefix swing_magic]

set good_parameters {type n fingers 2 finger_w 1 l 0.5 pattern ABBA}
set bad_parameters {type n fingers 3 finger_w 1 l 0.5 pattern ABBA}

# Magic stops reading a script at its first error, and then ends at the empty input.
set session_script {package require swing
swing::output @DIR@ @DIR@
swing::@PRIMITIVE@ @CELL@ @PARAMETERS@
load @CELL@
select top cell
drc style drc(full)
drc check
drc catchup
puts "drc total [drc list count total]"
exit 0
}

# Run the session of a case in a folder of its own, once, and keep what it printed
proc session {case cell parameters {primitive pair} {template session_script}} {
    global root magicrc scratch env outputs
    upvar #0 $template session_script
    if {[info exists outputs($case)]} {
        return $outputs($case)
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set dir [file join $scratch $case]
    file mkdir $dir
    fileutil::writeFile [file join $dir session.tcl] \
        [string map [list @DIR@ [list $dir] @PRIMITIVE@ $primitive @CELL@ $cell \
            @PARAMETERS@ $parameters] $session_script]

    set env(TCLLIBPATH) [list $root]
    set here [pwd]
    cd $dir
    catch {
        exec timeout 30 magic -dnull -noconsole -rcfile $magicrc session.tcl << {} 2>@1
    } output
    cd $here
    set outputs($case) $output
}

proc built {case cell} {
    set dir [file join $::scratch $case]
    list [file exists [file join $dir $cell.mag]] [file exists [file join $dir $cell.spice]]
}

# Port numbers and names in the order of their numbers. A port labelled twice under
# one name (the body bus of a row and its ring) is listed once.
proc mag_ports {path} {
    set ports {}
    set label {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^[fr]label .* (\S+)$} $line -> name]} {
            set label $name
        } elseif {[regexp {^port (\d+)} $line -> number]} {
            lappend ports [list $number $label]
        }
    }
    concat {*}[lsort -integer -index 0 [lsort -unique $ports]]
}

proc numbered {names} {
    set i 0
    concat {*}[lmap name $names {list [incr i] $name}]
}

# Good cell
test magic-pair-drawn {} -body {
    session good pair_magic $good_parameters
    built good pair_magic
} -result {1 1}

test magic-pair-drc-clean {} -body {
    regexp -inline -line {^drc total .*$} [session good pair_magic $good_parameters]
} -result {{drc total 0}}

set plan [swing::plan_pair pair_magic {*}$good_parameters]
test magic-pair-ports-in-plan-order {} -body {
    session good pair_magic $good_parameters
    mag_ports [file join $scratch good pair_magic.mag]
} -result [numbered [dict get $plan ports]]

# Bad parameter
test magic-bad-parameter-message {} -body {
    set output [session bad pair_magic $bad_parameters]
    lindex [regexp -inline {pair_magic: parameter fingers:[^\n]*} $output] 0
} -match glob -result {pair_magic: parameter fingers: 3 is odd*}

test magic-bad-parameter-nothing-saved {} -body {
    set output [session bad pair_magic $bad_parameters]
    list [string match "*drc total*" $output] {*}[built bad pair_magic]
} -result {0 0 0}

# Device row and MOS decap
set row_parameters {type p fingers 2 finger_w 1 l 0.5 ring ntap}
set decap_parameters {type n fingers 4 finger_w 5 l 1 rows 2}

foreach {primitive cell parameters} [list device_row row_magic $row_parameters \
        mos_decap mosdecap_magic $decap_parameters] {
    set name [string map {_ -} $primitive]

    test magic-$name-drawn {} -body {
        session good_$primitive $cell $parameters $primitive
        built good_$primitive $cell
    } -result {1 1}

    test magic-$name-drc-clean {} -body {
        regexp -inline -line {^drc total .*$} [session good_$primitive $cell $parameters $primitive]
    } -result {{drc total 0}}

    set plan [swing::plan_$primitive $cell {*}$parameters]
    test magic-$name-ports-in-plan-order {} -body {
        session good_$primitive $cell $parameters $primitive
        mag_ports [file join $scratch good_$primitive $cell.mag]
    } -result [numbered [dict get $plan ports]]
}

# Bad parameters of each, by the message that stops the cell
foreach {case primitive cell parameters message} {
    row_fingers device_row row_magic {type n fingers 65 finger_w 1 l 0.5 ring none}
        {row_magic: parameter fingers: 65 is over the greatest allowed, 64}
    row_ring device_row row_magic {type p fingers 2 finger_w 1 l 0.5 ring ptap}
        {row_magic: parameter ring: a pfet row takes none, ntap, not ptap}
    decap_width mos_decap mosdecap_magic {type n fingers 10 finger_w 27 l 10 rows 2}
        {mosdecap_magic: parameter finger_w: 27 um is over the greatest allowed, 26.5 um}
} {
    set name [string map {_ -} $case]

    test magic-bad-$name-message {} -body {
        set output [session $case $cell $parameters $primitive]
        lindex [regexp -inline -line "$cell: parameter .*" $output] 0
    } -match glob -result $message

    test magic-bad-$name-nothing-saved {} -body {
        set output [session $case $cell $parameters $primitive]
        list [string match "*drc total*" $output] {*}[built $case $cell]
    } -result {0 0 0}
}

# Refused arrays of cascode stacks. This session goes on past the refusal to ask
# whether the cell was left in memory.
set refusal_script {package require swing
swing::output @DIR@ @DIR@
if {[catch {swing::@PRIMITIVE@ @CELL@ @PARAMETERS@} message]} {
    puts "refused: $message"
}
puts "loaded: [expr {{@CELL@} in [cellname list allcells]}]"
exit 0
}

set stacks_parameters {type n ratio 1:1 fingers 4 finger_w 4 l 4 multiple 1 rows 2 ring ptap}

proc stacks_state {case parameters} {
    set output [session $case stacks_magic $parameters cascode_array refusal_script]
    set loaded [lindex [regexp -inline -line {^loaded: (\d)$} $output] 1]
    list $loaded {*}[built $case stacks_magic]
}

test magic-stacks-good-saved {} -body {
    stacks_state stacks_good $stacks_parameters
} -result {1 1 1}

foreach {case changes message} {
    stacks_cascode {cascode p} {stacks_magic: parameter cascode: a pfet cascode cannot stand on*}
    stacks_place   {fingers 2} {stacks_magic: parameter ratio: devices 1, 2 have an odd number of units*}
} {
    set name [string map {_ -} $case]
    set parameters [dict merge $stacks_parameters $changes]

    test magic-$name-message {} -body {
        set output [session $case stacks_magic $parameters cascode_array refusal_script]
        lindex [regexp -inline -line {^refused: .*$} $output] 0
    } -match glob -result "refused: $message"

    test magic-$name-nothing-saved {} -body {
        stacks_state $case $parameters
    } -result {0 0 0}
}

file delete -force $scratch
cleanupTests
