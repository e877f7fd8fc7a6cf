# Short form against full form of the generator's benches, from two signoff runs on
# one netlist: `tclsh blocks/biasgen/shortform.tcl SHORT FULL OUT` reads the runs'
# folders (signoff run --out) and writes the comparison tables to OUT.

package require swing

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh blocks/biasgen/shortform.tcl SHORT FULL OUT"
    exit 2
}
lassign $argv short_folder full_folder out

if {[catch {
    # rows of the locked limits and of the project's configuration
    set rows [dict get [swing::limits::read [file join $root signoff biasgen.limits.toml]] spec]
    lappend rows {*}[swing::limits::config_rows [file join $root signoff biasgen.toml]]

    # figures and seconds of both runs
    set short [swing::shortform::read_values [file join $short_folder spec values.csv]]
    set full [swing::shortform::read_values [file join $full_folder spec values.csv]]
    set unknown [swing::shortform::unknown_rows $rows $short $full]
    if {[llength $unknown]} {
        error "rows that neither limits file names: [join $unknown {, }]"
    }
    set lines [swing::shortform::compare $rows $short $full]
    set samples [swing::shortform::compare_samples mismatch \
        [swing::shortform::run_figures $short_folder mismatch *_sample_*] \
        [swing::shortform::run_figures $full_folder mismatch *_sample_*]]
    set short_seconds [swing::shortform::seconds [file join $short_folder report.json]]
    set full_seconds [swing::shortform::seconds [file join $full_folder report.json]]
    set commit [swing::commit $root]
} message]} {
    puts stderr "shortform: $message"
    exit 1
}

# binding rows outside a tenth of their margin
set outside {}
foreach line $lines {
    if {[swing::shortform::within $line] eq "0"} {
        lappend outside [dict get $line row]
    }
}

set text ".. Written by blocks/biasgen/shortform.tcl from $short_folder and $full_folder\n"
append text ".. at commit $commit; do not edit.\n\n"
foreach form {short full} {
    set found [set ${form}_seconds]
    append text "The $form form took [format %.0f [dict get $found spec]] s in spec and\n"
    append text "[format %.0f [dict get $found faults]] s in faults ([dict get $found verdict]).\n\n"
}
set binding {}
set stretch {}
foreach line $lines {
    if {[dict get $line binding]} {
        lappend binding $line
    } else {
        lappend stretch $line
    }
}
append text [swing::shortform::rows_table "Binding rows, short form against full form" $binding]\n
append text [swing::shortform::rows_table "Stretch rows, short form against full form" $stretch]\n
append text [swing::shortform::samples_table mismatch $samples]\n
if {[llength $outside]} {
    append text "Binding rows outside a tenth of their margin: [join $outside {, }].\n"
} else {
    append text "Every binding row lies within a tenth of its margin.\n"
}

set channel [open $out w]
puts -nonewline $channel $text
close $channel
puts "shortform: $out written"
