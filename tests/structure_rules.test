# The structure check's plain-Tcl part: reading cells and extractions, dummies, rings

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require swing
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases structure]
set scratch [fileutil::maketempdir -prefix swing_structure]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    fileutil::writeFile $path $text
    return $path
}

# A square ring of four sides, 10 units wide, around the box 0..100
proc ring {{gap 0}} {
    set rects [list {-10 -10 110 0} {-10 100 110 110} {-10 0 0 100}]
    if {$gap} {
        lappend rects {100 0 110 40} [list 100 [expr {40 + $gap}] 110 100]
    } else {
        lappend rects {100 0 110 100}
    }
    return $rects
}

# Devices as {x y gate source drain}
proc row {y nets} {
    set devices {}
    set x 0
    foreach {gate source drain} $nets {
        lappend devices [list $x $y $gate $source $drain]
        incr x 10
    }
    return $devices
}

set dummy_row [row 0 {S S S S S S S S S}]
set device_row [row 100 {S S S G1 S D1 G2 D2 S S S D2}]
set top_row [row 200 {S S S S S S S S S}]

# Grid file
test read_grid-cells {} -body {
    swing::read_grid [file join $cases grid.txt]
} -result {{ring_x guard_ring {kind ptap net VSS width 10 height 6}} {pair_x pair {type n fingers 2 finger_w 4 l 0.5 pattern ABBA}}}

test read_grid-odd-pairs {} -body {
    swing::read_grid [write odd.txt "cell pair type n fingers\n"]
} -returnCodes error -match glob -result {*odd.txt: line 1 is not a cell, a primitive and parameter pairs}

test read_grid-missing {} -body {
    swing::read_grid [file join $scratch none.txt]
} -returnCodes error -match glob -result {couldn't open*}

# Saved cells
# small.mag is saved under magscale 1 2, a unit of 5 nm
test read_mag-rects {} -body {
    swing::read_mag [file join $cases small.mag]
} -result {nmos {{0 0 50 200}} psubdiff {{-100 -150 150 -100} {-100 250 150 300}} metal1 {{-100 -150 150 -100}}}

# The same numbers in a file without magscale are lambda, 10 nm
test read_mag-no-magscale-is-lambda {} -body {
    set text [string map {"magscale 1 2\n" ""} [fileutil::cat [file join $cases small.mag]]]
    swing::read_mag [write lambda.mag $text]
} -result {nmos {{0 0 100 400}} psubdiff {{-200 -300 300 -200} {-200 500 300 600}} metal1 {{-200 -300 300 -200}}}

# Other ratios: 4 and 1/4 lambda, the second giving 2.5 nm a unit
test read_mag-magscale-4-1 {} -body {
    set text [string map {"magscale 1 2" "magscale 4 1"} [fileutil::cat [file join $cases small.mag]]]
    dict get [swing::read_mag [write coarse.mag $text]] nmos
} -result {{0 0 400 1600}}

test read_mag-magscale-1-4 {} -body {
    set text [string map {"magscale 1 2" "magscale 1 4"} [fileutil::cat [file join $cases small.mag]]]
    dict get [swing::read_mag [write fine.mag $text]] psubdiff
} -result {{-50 -75 75 -50} {-50 125 75 150}}

test read_mag-magscale-off-nm {} -body {
    set text [string map {"magscale 1 2" "magscale 1 4" "rect 0 0 10 40" "rect 0 0 10 41"} [fileutil::cat [file join $cases small.mag]]]
    swing::read_mag [write half_nm.mag $text]
} -returnCodes error -match glob -result {*half_nm.mag: line 8: 41 units of 10/4 nm is no whole number of nm}

foreach {name line} {
    letter "magscale 1 x"
    one-number "magscale 2"
    zero "magscale 0 2"
    negative "magscale 1 -2"
    extra "magscale 1 2 3"
} {
    test read_mag-garbled-magscale-$name {} -body {
        set text [string map [list "magscale 1 2" $line] [fileutil::cat [file join $cases small.mag]]]
        swing::read_mag [write magscale.mag $text]
    } -returnCodes error -match glob -result "*magscale.mag: line 3: \"$line\" is not magscale and two whole numbers above 0"
}

test read_mag-two-magscales {} -body {
    set text [string map {"magscale 1 2" "magscale 1 2\nmagscale 1 1"} [fileutil::cat [file join $cases small.mag]]]
    swing::read_mag [write twice.mag $text]
} -returnCodes error -match glob -result {*twice.mag: line 4: a second magscale line}

test read_mag-missing {} -body {
    swing::read_mag [file join $scratch none.mag]
} -returnCodes error -match glob -result {no layout at *none.mag}

test read_mag-cut-short {} -body {
    set text [fileutil::cat [file join $cases small.mag]]
    swing::read_mag [write short.mag [string range $text 0 [string first "<< labels >>" $text]-1]]
} -returnCodes error -match glob -result {*short.mag is cut short: it does not end with << end >>}

test read_mag-garbled-rect {} -body {
    set text [string map {"rect 0 0 10 40" "rect 0 0 ten 40"} [fileutil::cat [file join $cases small.mag]]]
    swing::read_mag [write garbled.mag $text]
} -returnCodes error -match glob -result {*garbled.mag: line 8: "rect 0 0 ten 40" is not a rectangle of nmos}

test read_mag-empty-rect {} -body {
    set text [string map {"rect 0 0 10 40" "rect 10 0 10 40"} [fileutil::cat [file join $cases small.mag]]]
    swing::read_mag [write flat.mag $text]
} -returnCodes error -match glob -result {*flat.mag: line 8: "rect 10 0 10 40" is not a rectangle of nmos}

test read_mag-other-kit {} -body {
    set text [string map {"tech sky130A" "tech nokit"} [fileutil::cat [file join $cases small.mag]]]
    swing::read_mag [write nokit.mag $text]
} -returnCodes error -match glob -result {*nokit.mag is not a sky130A Magic cell}

test read_mag-not-magic {} -body {
    swing::read_mag [write text.mag "hello\n<< end >>\n"]
} -returnCodes error -match glob -result {*text.mag is not a sky130A Magic cell}

# Extracted devices
test read_ext-devices {} -body {
    swing::read_ext_devices [file join $cases small_ext.txt]
} -result {{57 0 S S DA} {213 0 GA DA S}}

test read_ext-missing {} -body {
    swing::read_ext_devices [file join $scratch none.ext]
} -returnCodes error -match glob -result {no extraction at *none.ext}

test read_ext-short-device {} -body {
    swing::read_ext_devices [write short.ext "device msubckt sky130_fd_pr__nfet_01v8 57 0 58 1 l=100 w=800 \"B\" \"S\" 200 0\n"]
} -returnCodes error -match glob -result {*short.ext: line 1: a device without a place, gate, source and drain}

test read_ext-unbalanced-quote {} -body {
    swing::read_ext_devices [write quote.ext "device msubckt m 57 0 58 1 \"B\n"]
} -returnCodes error -match glob -result {*quote.ext: line 1 is not a device}

# Rows, either order of the input
test device_rows-order {} -body {
    set forward [swing::device_rows [concat $dummy_row $device_row $top_row]]
    set backward [swing::device_rows [lreverse [concat $dummy_row $device_row $top_row]]]
    list [expr {$forward eq $backward}] [llength $forward] [lindex $forward 1 0] [lindex $forward 0 0 1] [lindex $forward 2 0 1]
} -result {1 3 {0 100 S S S} 0 200}

# Dummies
test is_dummy-shorted {} -body {
    swing::is_dummy {0 0 S S S} S
} -result 1

test is_dummy-beside-drain {} -body {
    list [swing::is_dummy {0 0 S S DA} S] [swing::is_dummy {0 0 S DA S} S]
} -result {1 1}

test is_dummy-device {} -body {
    list [swing::is_dummy {0 0 G1 S D1} S] [swing::is_dummy {0 0 S D1 D2} S] [swing::is_dummy {0 0 D1 D1 D1} S]
} -result {0 0 0}

test dummy_findings-clean {} -body {
    swing::dummy_findings [swing::device_rows [concat $dummy_row $device_row $top_row]] S 1
} -result {}

test dummy_findings-no-bottom-row {} -body {
    swing::dummy_findings [swing::device_rows [concat $device_row $top_row]] S 1
} -result {{2 finger rows, so no device row lies between two dummy rows} {no dummy row at the bottom: the bottom finger row holds devices}}

test dummy_findings-no-top-row {} -body {
    swing::dummy_findings [swing::device_rows [concat $dummy_row $device_row]] S 1
} -result {{2 finger rows, so no device row lies between two dummy rows} {no dummy row at the top: the top finger row holds devices}}

test dummy_findings-left-end {} -body {
    set row [lreplace $device_row 0 0 {0 100 G1 S D1}]
    swing::dummy_findings [swing::device_rows [concat $dummy_row $row $top_row]] S 1
} -result {{finger row 2 has no end dummy on the left}}

test dummy_findings-right-end {} -body {
    set row [lreplace $device_row end end {30 100 G2 D2 S}]
    swing::dummy_findings [swing::device_rows [concat $dummy_row $row $top_row]] S 1
} -result {{finger row 2 has no end dummy on the right}}

test dummy_findings-rows-not-asked {} -body {
    swing::dummy_findings [swing::device_rows $device_row] S 0
} -result {}

test dummy_findings-no-devices {} -body {
    swing::dummy_findings {} S 0
} -result {{no transistors}}

# Groups of touching rectangles
test components-edge {} -body {
    llength [swing::components {{0 0 10 10} {10 0 20 10}}]
} -result 1

test components-corner {} -body {
    llength [swing::components {{0 0 10 10} {10 10 20 20}}]
} -result 2

test components-gap-of-one {} -body {
    llength [swing::components {{0 0 10 10} {11 0 20 10}}]
} -result 2

# Enclosure
test encloses-closed {} -body {
    swing::encloses [ring] {50 50}
} -result 1

test encloses-gap-of-one {} -body {
    swing::encloses [ring 1] {50 50}
} -result 0

test encloses-outside {} -body {
    swing::encloses [ring] {200 50}
} -result 0

test encloses-on-the-ring {} -body {
    swing::encloses [ring] {-5 50}
} -result 0

test find_ring-closed {} -body {
    lindex [swing::find_ring [ring] {50 50}] 0
} -result closed

test find_ring-open {} -body {
    lindex [swing::find_ring [ring 1] {50 50}] 0
} -result open

test find_ring-missing {} -body {
    swing::find_ring {{0 -30 100 -20}} {50 50}
} -result {missing {}}

test find_ring-beside-open-either-order {} -body {
    set outer {{-40 -40 140 -30} {-40 130 140 140} {-40 -30 -30 130} {130 -30 140 130}}
    set first [swing::find_ring [concat [ring 1] $outer] {50 50}]
    set second [swing::find_ring [concat $outer [ring 1]] {50 50}]
    list [lindex $first 0] [lsort [lindex $first 1]] [lindex $second 0] [lsort [lindex $second 1]]
} -result [list closed [lsort {{-40 -40 140 -30} {-40 130 140 140} {-40 -30 -30 130} {130 -30 140 130}}] closed [lsort {{-40 -40 140 -30} {-40 130 140 140} {-40 -30 -30 130} {130 -30 140 130}}]]

# What each primitive must carry
test structure_rules-array {} -body {
    list [swing::structure_rules m mirror_array {ring ptap}] [swing::structure_rules m mirror_array {ring dnw}]
} -result {{ptap B 1 1} {dnw NW 1 1}}

test structure_rules-cascode-array {} -body {
    list [swing::structure_rules c cascode_array {ring ntap}] [swing::structure_rules c cascode_array {ring none}]
} -result {{ntap B 1 1} {none B 1 1}}

test structure_rules-cascode-array-without-ring {} -body {
    swing::structure_rules c cascode_array {type n}
} -returnCodes error -result {c: the grid gives no ring for the array of cascode stacks}

# The dummies' net: the rail, else the first source, else S
test dummy_rail-rail-given {} -body {
    list [swing::dummy_rail mirror_array {rail X sources {R S}}] [swing::dummy_rail cascode_array {sources {R S} rail Y}]
} -result {X Y}

test dummy_rail-sources-only {} -body {
    list [swing::dummy_rail mirror_array {sources {R S}}] [swing::dummy_rail cascode_array {sources {S R} rail {}}]
} -result {R S}

test dummy_rail-neither {} -body {
    list [swing::dummy_rail mirror_array {ring ptap}] [swing::dummy_rail cascode_array {sources {}}]
} -result {S S}

test dummy_rail-other-primitive {} -body {
    swing::dummy_rail device_row {rail X sources {R S}}
} -result S

test structure_rules-ring {} -body {
    swing::structure_rules r guard_ring {kind ntap net VDD}
} -result {ntap VDD 0 0}

test structure_rules-array-without-ring {} -body {
    swing::structure_rules m mirror_array {type n}
} -returnCodes error -result {m: the grid gives no ring for the mirror array}

test structure_rules-passives {} -body {
    list [swing::structure_rules r resistor_array {segments 2}] [swing::structure_rules c mim_decap {rows 1}]
} -result {{ptap B 0 0} {none {} 0 0}}

test structure_rules-unknown {} -body {
    swing::structure_rules x inductor {}
} -returnCodes error -result {x: the structure check has no rules for the primitive inductor}

test low_layers-decap {} -body {
    swing::low_layers {metal4 {{0 0 1 1}} mimcap {{0 0 1 1}} mimcapcontact {{0 0 1 1}} metal3 {{0 0 2 2}}}
} -result {}

test low_layers-below-metal3 {} -body {
    swing::low_layers {metal3 {{0 0 2 2}} metal1 {{0 0 1 1}} locali {{0 0 1 1}}}
} -result {locali metal1}

test place-pair-structure-rules {} -body {
    swing::structure_rules p placed_pair {first a second b side right}
} -result {none {} 0 0}

file delete -force $scratch
cleanupTests
