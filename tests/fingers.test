# Finger-level netlist of the generator: the committed copy is up to date, every
# device's fingers add up to the schematic's device, the dummies sit on their rails,
# and a garbled or missing input stops the script

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root blocks biasgen fingers.tcl]
set schematic [file join $root blocks biasgen biasgen.spice]
set committed [file join $root tests cases biasgen biasgen_fingers.spice]
set scratch [fileutil::maketempdir -prefix swing_fingers]

# Run the script on SCHEMATIC_TEXT, returning {status output netlist}
proc generate {name schematic_text} {
    set input [file join $::scratch $name.spice]
    set output [file join $::scratch $name.fingers.spice]
    fileutil::writeFile $input $schematic_text
    file delete -force $output
    set status [catch {exec [info nameofexecutable] $::script $input $output 2>@1} text]
    set netlist [expr {[file exists $output] ? [fileutil::cat $output] : ""}]
    return [list $status $text $netlist]
}

# Kit instances of a netlist, by cell: cell -> name -> {nodes model parameters}
proc instances {text} {
    set found [dict create]
    set cell ""
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            continue
        }
        if {![regexp {^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s+(.*)$} $line -> name nodes model rest]} {
            continue
        }
        set parameters [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set parameters $key $value
        }
        dict set found $cell $name [list $nodes $model $parameters]
    }
    return $found
}

# The schematic with one line replaced by another, or dropped when NEW is ""
proc edited {old new} {
    set text [fileutil::cat $::schematic]
    set at [string first $old $text]
    if {$at < 0} {
        error "edited: '$old' is not in the schematic"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

set source [instances [fileutil::cat $schematic]]
set fingers [instances [fileutil::cat $committed]]

test fingers-1 {the committed netlist is what the script writes from the schematic today} -body {
    lassign [generate today [fileutil::cat $schematic]] status text netlist
    list $status [expr {$netlist eq [fileutil::cat $committed]}]
} -result {0 1}

test fingers-2 {every MOS device becomes nf one-finger instances of its finger width and length} -body {
    set wrong {}
    dict for {cell devices} $source {
        dict for {name device} $devices {
            lassign $device nodes model parameters
            if {![dict exists $parameters nf]} {
                continue
            }
            set nf [dict get $parameters nf]
            for {set k 1} {$k <= $nf} {incr k} {
                if {![dict exists $fingers $cell ${name}_F$k]} {
                    lappend wrong "$name finger $k missing"
                    continue
                }
                lassign [dict get $fingers $cell ${name}_F$k] finger_nodes finger_model finger
                if {$finger_nodes ne $nodes || $finger_model ne $model || [dict get $finger nf] != 1
                        || abs([dict get $finger w] - [dict get $parameters w] / double($nf)) > 1e-9
                        || [dict get $finger l] != [dict get $parameters l]} {
                    lappend wrong "$name finger $k"
                }
            }
            if {[dict exists $fingers $cell ${name}_F[expr {$nf + 1}]]} {
                lappend wrong "$name has more than $nf fingers"
            }
        }
    }
    set wrong
} -result {}

test fingers-3 {the fingers' widths and junction areas and perimeters add up to the schematic's} -body {
    set wrong {}
    set checked 0
    dict for {cell devices} $source {
        dict for {name device} $devices {
            lassign $device nodes model parameters
            if {![dict exists $parameters nf]} {
                continue
            }
            foreach key {w ad as pd ps} {
                set sum 0.0
                for {set k 1} {$k <= [dict get $parameters nf]} {incr k} {
                    set sum [expr {$sum + [dict get [lindex [dict get $fingers $cell ${name}_F$k] 2] $key]}]
                }
                if {abs($sum - [dict get $parameters $key]) > 1e-6 * [dict get $parameters $key]} {
                    lappend wrong "$name $key $sum"
                }
                incr checked
            }
        }
    }
    list $checked $wrong
} -result {140 {}}

test fingers-4 {an end finger takes its whole outer strip, an inner finger half of each} -body {
    set first [lindex [dict get $fingers mirror_n XMN1_F1] 2]
    set inner [lindex [dict get $fingers mirror_n XMN1_F4] 2]
    set single [lindex [dict get $fingers biasgen XMS2_F1] 2]
    list [dict get $first as] [dict get $first ad] [dict get $inner as] [dict get $inner ad] \
        [dict get $single as] [dict get $single ad]
} -result {1.45 0.725 0.725 0.725 1.16 1.16}

test fingers-5 {every dummy has gate, drain and source on one rail and its body on the array's} -body {
    set wrong {}
    set counts [dict create]
    dict for {cell devices} $fingers {
        dict for {name device} $devices {
            if {![string match XDUM_* $name]} {
                continue
            }
            lassign $device nodes model
            dict incr counts $cell
            if {[string match *res* $model]} {
                lassign $nodes a b body
                if {$a ne $b || $body ne "VSS"} {
                    lappend wrong $name
                }
                continue
            }
            lassign $nodes drain gate source_net body
            set rail [expr {[string match *pfet* $model] ? "VDD" : "VSS"}]
            if {$drain ne $gate || $gate ne $source_net || $body ne $rail} {
                lappend wrong $name
            }
        }
    }
    list $counts $wrong
} -result {{mirror_n 98 mirror_p 82 biasgen 10} {}}

test fingers-6 {an array's dummies follow the mirror array's rule: two a row, and two dummy rows} -body {
    # n_rs: 32 fingers in 4 rows, so 8 end dummies and two rows of 8 + 2
    set count 0
    dict for {name device} [dict get $fingers mirror_n] {
        if {[string match XDUM_n_rs_* $name]} {
            incr count
            lappend rails [lindex [lindex $device 0] 0]
        }
    }
    list $count [lsort -unique $rails]
} -result {28 RS}

test fingers-7 {nf=1 is split into itself and nf=0 stops the script} -body {
    lassign [generate nf0 [edited {XMS2 ST VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1} \
        {XMS2 ST VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=0}]] status text
    list $status [string match "*XMS2: nf=0 is not a whole number of fingers*" $text] \
        [dict exists $fingers biasgen XMS2_F1] [dict exists $fingers biasgen XMS2_F2]
} -result {1 1 1 0}

# Garbled and missing input

set unit {XMN1 N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9}
set unit_line [expr {[lsearch -exact [split [fileutil::cat $schematic] \n] $unit] + 1}]
foreach {case line message} [list \
    garbled-nf   [string map {nf=8 nf=eight} $unit]   "XMN1: nf=eight is not a number" \
    garbled-w    [string map {w=40 w=40u} $unit]      "XMN1: w=40u is not a number" \
    missing-ad   [string map {{ad=5.8 } {}} $unit]    "XMN1: no ad" \
    three-nodes  [string map {{N1 VBN VSS VSS} {N1 VBN VSS}} $unit] "XMN1: a MOS instance needs 4 nodes, not 3" \
    twice        "$unit w=40"                         "XMN1: w given twice" \
    extra        "$unit m=2"                          "XMN1: parameter m is not expected" \
    other-device [string map {nfet_01v8 nfet_01v8_lvt} $unit] "is not a device the script splits" \
    bare-element "R1 N1 VSS 1k"                       "only subcircuit instances are expected" \
] {
    test garbled-$case "a garbled instance line stops the script and names the line ($case)" -body {
        lassign [generate $case [edited $unit $line]] status text netlist
        list $status [string match "*$case.spice:$unit_line: *$message*" $text] $netlist
    } -result {1 1 {}}
}

test missing-1 {a device of a planned array missing from the schematic stops the script} -body {
    lassign [generate missing [edited "XMNO NO VBN VSS VSS" "XMNO_GONE NO VBN VSS VSS"]] status text netlist
    list $status [string match "*array n_core: the schematic has no instance XMNO*" $text] $netlist
} -result {1 1 {}}

test missing-2 {a device in no planned array stops the script} -body {
    lassign [generate unplanned [edited $unit "$unit\n[string map {XMN1 XMN9} $unit]"]] status text netlist
    list $status [string match "*XMN9 is in no planned array*" $text] $netlist
} -result {1 1 {}}

test missing-3 {a schematic that cannot be read stops the script} -body {
    set status [catch {exec [info nameofexecutable] $script [file join $scratch absent.spice] \
        [file join $scratch absent.out] 2>@1} text]
    list $status [string match "*cannot read the schematic*" $text] [file exists [file join $scratch absent.out]]
} -result {1 1 0}

test missing-4 {a subcircuit without .ends stops the script} -body {
    lassign [generate no_ends [edited ".ends biasgen" ""]] status text netlist
    list $status [string match "*biasgen has no .ends*" $text] $netlist
} -result {1 1 {}}

test missing-5 {an empty schematic stops the script} -body {
    lassign [generate empty ""] status text netlist
    list $status [string match "*no subcircuit*" $text] $netlist
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
