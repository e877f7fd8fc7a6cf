# Finger-level netlist of the generator, the form Magic's extraction takes: every MOS
# instance of the schematic becomes one instance a finger, its junctions split by the
# strips each finger touches, and the dummies of the planned arrays are added on
# their rails. Usage: tclsh blocks/biasgen/fingers.tcl SCHEMATIC OUT

# Arrays of the layout plan, a line each: the cell that holds them, the array, its
# devices, the rows its fingers fold into, and the net of its dummies. A mirror
# array has an end dummy at each end of every row and a dummy row below and above,
# each as long as a device row with its end dummies; a plain row (rows 0) has only
# its two end dummies.
set plan {
    mirror_n n_core     {XMN1 XMNO XMN5}                               4 VSS
    mirror_n n_rs       {XMN2_1 XMN2_2 XMN2_3 XMN2_4}                  4 RS
    mirror_n n_cascodes {XMN1C XMNOC XMN2C_1 XMN2C_2 XMN2C_3 XMN2C_4}  8 VSS
    mirror_n n_bias     {XMNB}                                         0 VSS
    mirror_p p_core     {XMP3 XMP4 XMP5 XMPO}                          8 VDD
    mirror_p p_cascodes {XMP3C XMP4C XMPOC}                            8 VDD
    mirror_p p_bias     {XMPB}                                         0 VDD
    biasgen  start_1    {XMS1}                                         0 VDD
    biasgen  start_2    {XMS2}                                         0 VSS
    biasgen  start_3    {XMS3}                                         0 VSS
    biasgen  start_4    {XMS4}                                         0 VSS
}

# Resistor arrays: the cell, the segments, and the net of their dummy segments, one
# at each end
set resistor_plan {
    biasgen {XR1 XR2} VSS
}

set mos_models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
set resistor_models {sky130_fd_pr__res_xhigh_po_1p41}

proc fail {message} {
    puts stderr "fingers: $message"
    exit 1
}

# Read the schematic into the cells in file order and a dict of cell -> {ports P
# lines L}, where each line is {comment TEXT} or an instance as parse_instance gives
# it. Anything else fails.
proc read_schematic {path} {
    if {![file readable $path]} {
        fail "cannot read the schematic $path"
    }
    set channel [open $path]
    set raw [split [read $channel] \n]
    close $channel

    # Join continuation lines
    set lines {}
    set numbers {}
    set number 0
    foreach line $raw {
        incr number
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: a continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        lappend numbers $number
    }

    set cells [dict create]
    set cell ""
    set order {}
    foreach line $lines number $numbers {
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index $line 0] eq "*"} {
            if {$cell ne ""} {
                add_line cells $cell [list comment $line]
            }
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                fail "$where: .subckt inside $cell"
            }
            set cell [lindex $words 1]
            if {$cell eq "" || [dict exists $cells $cell]} {
                fail "$where: a .subckt without a new name"
            }
            dict set cells $cell [dict create ports [lrange $words 2 end] lines {}]
            lappend order $cell
            continue
        }
        if {$first eq ".ends"} {
            if {$cell eq ""} {
                fail "$where: .ends outside a subcircuit"
            }
            set cell ""
            continue
        }
        if {$cell eq ""} {
            fail "$where: a line outside every subcircuit: $line"
        }
        if {[string toupper [string index $first 0]] ne "X"} {
            fail "$where: only subcircuit instances are expected, not: $line"
        }
        add_line cells $cell [parse_instance $where $words]
    }
    if {$cell ne ""} {
        fail "$path: $cell has no .ends"
    }
    if {![llength $order]} {
        fail "$path: no subcircuit"
    }
    return [list $order $cells]
}

proc add_line {name cell entry} {
    upvar 1 $name cells
    set lines [dict get $cells $cell lines]
    lappend lines $entry
    dict set cells $cell lines $lines
}

# One X line as {mos name nodes model parameters}, {resistor ...} or {subckt name
# nodes cell}
proc parse_instance {where words} {
    global mos_models resistor_models
    set name [lindex $words 0]
    set nodes {}
    set parameters [dict create]
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
            if {![string is double -strict $value]} {
                fail "$where: $name: $key=$value is not a number"
            }
            if {[dict exists $parameters $key]} {
                fail "$where: $name: $key given twice"
            }
            dict set parameters $key $value
        } elseif {[dict size $parameters]} {
            fail "$where: $name: $word after the parameters"
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]

    if {$model in $mos_models} {
        if {[llength $nodes] != 4} {
            fail "$where: $name: a MOS instance needs 4 nodes, not [llength $nodes]"
        }
        foreach key {w l nf ad as pd ps} {
            if {![dict exists $parameters $key]} {
                fail "$where: $name: no $key"
            }
        }
        foreach key [dict keys $parameters] {
            if {$key ni {w l nf ad as pd ps}} {
                fail "$where: $name: parameter $key is not expected"
            }
        }
        set nf [dict get $parameters nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            fail "$where: $name: nf=$nf is not a whole number of fingers"
        }
        foreach key {w l} {
            if {[dict get $parameters $key] <= 0} {
                fail "$where: $name: $key must be above 0"
            }
        }
        return [list mos $name $nodes $model $parameters]
    }
    if {$model in $resistor_models} {
        if {[llength $nodes] != 3} {
            fail "$where: $name: a resistor needs 3 nodes, not [llength $nodes]"
        }
        if {[dict keys $parameters] ne {l}} {
            fail "$where: $name: a resistor takes l alone"
        }
        return [list resistor $name $nodes $model $parameters]
    }
    if {[string match sky130_* $model]} {
        fail "$where: $name: $model is not a device the script splits"
    }
    if {[dict size $parameters]} {
        fail "$where: $name: a subcircuit instance of $model takes no parameters"
    }
    if {![llength $nodes]} {
        fail "$where: $name: no nodes"
    }
    return [list subckt $name $nodes $model]
}

# Strips of a row of nf fingers: strip k lies left of finger k + 1, sources on the
# even strips and drains on the odd ones. An inner strip is shared by two fingers,
# so each takes half of it. Returns, for every finger, its share of drain strips and
# of source strips, and the totals.
proc strip_shares {nf} {
    set shares {}
    for {set finger 1} {$finger <= $nf} {incr finger} {
        set drain 0.0
        set source 0.0
        foreach strip [list [expr {$finger - 1}] $finger] {
            set share [expr {$strip == 0 || $strip == $nf ? 1.0 : 0.5}]
            if {$strip % 2} {
                set drain [expr {$drain + $share}]
            } else {
                set source [expr {$source + $share}]
            }
        }
        lappend shares [list $drain $source]
    }
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {$nf / 2 + 1}]
    return [list $shares $drains $sources]
}

proc number {value} {
    return [format %.10g $value]
}

# Ports and inner nets of a cell
proc nets {body} {
    set found [dict get $body ports]
    foreach entry [dict get $body lines] {
        lassign $entry kind name nodes
        if {$kind ne "comment"} {
            lappend found {*}$nodes
        }
    }
    return [lsort -unique $found]
}

# The one-finger instances of a MOS instance
proc split_mos {name nodes model parameters} {
    dict with parameters {}
    lassign [strip_shares $nf] shares drains sources
    set width [expr {double($w) / $nf}]
    set lines {}
    set finger 0
    foreach share $shares {
        incr finger
        lassign $share drain source
        lappend lines [join [list ${name}_F$finger {*}$nodes $model \
            w=[number $width] l=[number $l] nf=1 \
            ad=[number [expr {$ad * $drain / $drains}]] \
            as=[number [expr {$as * $source / $sources}]] \
            pd=[number [expr {$pd * $drain / $drains}]] \
            ps=[number [expr {$ps * $source / $sources}]]]]
    }
    return $lines
}

# A dummy finger: gate, drain and source on the rail, body on the device's body,
# and a whole strip on each side
proc dummy_mos {name model width length rail body} {
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    return [join [list $name $rail $rail $rail $body $model \
        w=[number $width] l=[number $length] nf=1 \
        ad=[number $area] as=[number $area] pd=[number $perimeter] ps=[number $perimeter]]]
}

# Dummies of one planned array, as SPICE lines, and their count
proc array_dummies {array devices rows rail instances} {
    set model ""
    set fingers 0
    set width ""
    set length ""
    set body ""
    foreach device $devices {
        if {![dict exists $instances $device]} {
            fail "array $array: the schematic has no instance $device"
        }
        lassign [dict get $instances $device] nodes this parameters
        set this_width [expr {double([dict get $parameters w]) / [dict get $parameters nf]}]
        set this_length [dict get $parameters l]
        if {$model eq ""} {
            lassign [list $this $this_width $this_length [lindex $nodes 3]] model width length body
        } elseif {$this ne $model || abs($this_width - $width) > 1e-9 || abs($this_length - $length) > 1e-9
                  || [lindex $nodes 3] ne $body} {
            fail "array $array: $device has another model, finger, length or body than [lindex $devices 0]"
        }
        incr fingers [dict get $parameters nf]
    }
    if {$rows == 0} {
        set count 2
    } else {
        if {$fingers % $rows} {
            fail "array $array: $fingers fingers do not fill $rows rows evenly"
        }
        set count [expr {2 * $rows + 2 * ($fingers / $rows + 2)}]
    }
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines [dummy_mos XDUM_${array}_$k $model $width $length $rail $body]
    }
    return $lines
}

# Main

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh blocks/biasgen/fingers.tcl SCHEMATIC OUT"
    exit 2
}
lassign $argv schematic out
lassign [read_schematic $schematic] order cells

# Every MOS and resistor instance of each cell, by name
set instances [dict create]
set planned {}
dict for {cell body} $cells {
    dict set instances $cell [dict create]
    foreach entry [dict get $body lines] {
        lassign $entry kind name nodes model parameters
        if {$kind in {mos resistor}} {
            dict set instances $cell $name [list $nodes $model $parameters]
        }
    }
}

# Dummies a cell
set dummies [dict create]
set counts [dict create]
foreach {cell array devices rows rail} $plan {
    if {![dict exists $cells $cell]} {
        fail "array $array: the schematic has no cell $cell"
    }
    if {$rail ni [nets [dict get $cells $cell]]} {
        fail "array $array: $rail is no net of $cell"
    }
    foreach device $devices {
        if {$device in $planned} {
            fail "array $array: $device is planned twice"
        }
        lappend planned $device
    }
    set lines [array_dummies $array $devices $rows $rail [dict get $instances $cell]]
    dict lappend dummies $cell {*}$lines
    dict incr counts $cell [llength $lines]
}
set resistor_dummies 0
foreach {cell segments rail} $resistor_plan {
    foreach segment $segments {
        if {![dict exists $instances $cell $segment]} {
            fail "resistor array of $cell: the schematic has no instance $segment"
        }
        lappend planned $segment
    }
    lassign [dict get $instances $cell [lindex $segments 0]] nodes model parameters
    foreach end {1 2} {
        dict lappend dummies $cell [join [list XDUM_R_$end $rail $rail [lindex $nodes 2] $model \
            l=[number [dict get $parameters l]]]]
        incr resistor_dummies
    }
}

# Every MOS and resistor of the schematic must sit in a planned array, except the
# decaps, whose fingers all sit on the same two nets
dict for {cell devices} $instances {
    dict for {name device} $devices {
        if {$name ni $planned && ![string match XDB* $name]} {
            fail "$cell: $name is in no planned array"
        }
    }
}

# Write
set text [list \
    "* Finger-level netlist of the generator, the form Magic's extraction takes." \
    "* Generated by blocks/biasgen/fingers.tcl from blocks/biasgen/biasgen.spice; do not edit." \
    "* Every MOS instance is one instance a finger with its junctions split by the strips" \
    "* it touches, and the dummies of the planned arrays sit on their rails:"]
set total 0
foreach cell $order {
    if {[dict exists $counts $cell]} {
        lappend text "* $cell [dict get $counts $cell] dummy fingers"
        incr total [dict get $counts $cell]
    }
}
lappend text "* $total dummy fingers in all, and $resistor_dummies dummy resistor segments" ""

foreach cell $order {
    set body [dict get $cells $cell]
    lappend text ".subckt $cell [join [dict get $body ports]]"
    foreach entry [dict get $body lines] {
        lassign $entry kind
        switch -- $kind {
            comment { lappend text [lindex $entry 1] }
            mos {
                lassign $entry - name nodes model parameters
                lappend text {*}[split_mos $name $nodes $model $parameters]
            }
            resistor {
                lassign $entry - name nodes model parameters
                lappend text [join [list $name {*}$nodes $model l=[number [dict get $parameters l]]]]
            }
            subckt {
                lassign $entry - name nodes model
                lappend text [join [list $name {*}$nodes $model]]
            }
        }
    }
    if {[dict exists $dummies $cell]} {
        lappend text "" "* dummies of the planned arrays" {*}[dict get $dummies $cell]
    }
    lappend text ".ends $cell" ""
}

if {[catch {
    set channel [open $out w]
    puts -nonewline $channel [join $text \n]
    close $channel
} message]} {
    fail "cannot write $out: $message"
}
puts "fingers: $out written, $total dummy fingers"
