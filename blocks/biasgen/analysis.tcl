# Hand analysis of the generator: `table LOGDIR OUT` collects the device table from the
# devices bench's run logs, `report TABLE CORE MISMATCH OUT` writes doc/analysis.rst.
# `runs LOGDIR OUT` collects the variants bench's figures, and `variants TABLE RUNS
# PLOT OUT` writes doc/variants.rst.

package require swing

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set limits [file join $root signoff biasgen.limits.toml]
set cells [file join $root blocks biasgen devices.spice]

proc tool_version {args} {
    if {[catch {exec {*}$args 2>@1} text]} {
        error "analysis: '[join $args]' failed: $text"
    }
    if {![regexp {(signoff [^\s]+|ngspice-\d+)} $text version]} {
        error "analysis: cannot read a version in the output of '[join $args]'"
    }
    return $version
}

proc commit {root} {
    if {[catch {swing::commit $root} text]} {
        error "analysis: $text"
    }
    return $text
}

# The versions of the tools behind a run, for the line that names it
proc versions {} {
    return "[tool_version signoff --version], [tool_version ngspice -v]"
}

# The device table at path, which must hold every locked corner at its supply and temperature
proc checked_table {path corners} {
    set table [swing::analysis::read_table $path]
    swing::analysis::check_corners $table $corners
    return $table
}

proc write_doc {out text} {
    set channel [open $out w]
    puts $channel $text
    close $channel
    puts "analysis: $out written"
}

lassign $argv command
switch -- $command {
    table {
        if {[llength $argv] != 3} {
            puts stderr "usage: tclsh blocks/biasgen/analysis.tcl table LOGDIR OUT"
            exit 2
        }
        lassign $argv - logdir out
        set models [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
        set header [list \
            "# Device table of the bias generator, written by make analysis (blocks/biasgen/analysis.tcl table); do not edit" \
            "run signoff sim signoff/biasgen.toml devices ([versions])" \
            "commit [commit $root]"]
        swing::analysis::collect $logdir [swing::limits::corners $limits] $out $header $models
        puts "analysis: device table written to $out"
    }
    report {
        if {[llength $argv] != 5} {
            puts stderr "usage: tclsh blocks/biasgen/analysis.tcl report TABLE CORE MISMATCH OUT"
            exit 2
        }
        lassign $argv - path core mismatch out
        set corners [swing::limits::corners $limits]
        set table [checked_table $path $corners]
        write_doc $out [swing::report::analysis $table $corners [swing::analysis::sizes $cells] \
            [swing::report::read_results $core] [swing::report::read_results $mismatch] "make analysis"]
    }
    runs {
        if {[llength $argv] != 3} {
            puts stderr "usage: tclsh blocks/biasgen/analysis.tcl runs LOGDIR OUT"
            exit 2
        }
        lassign $argv - logdir out
        set header [list \
            "signoff sim signoff/biasgen.toml variants -D form=full ([versions]), at commit [commit $root]" \
            "Figures of the variants bench at every locked corner, written by make variants; do not edit"]
        swing::variants::collect $logdir [dict keys [swing::limits::corners $limits]] $out $header
        puts "analysis: variants runs written to $out"
    }
    variants {
        if {[llength $argv] != 5} {
            puts stderr "usage: tclsh blocks/biasgen/analysis.tcl variants TABLE RUNS PLOT OUT"
            exit 2
        }
        lassign $argv - path runs plot out
        set corners [swing::limits::corners $limits]
        set table [checked_table $path $corners]
        write_doc $out [swing::variants::report $table $corners [swing::analysis::sizes $cells] \
            [swing::variants::read_runs $runs [dict keys $corners]] "make variants" $plot]
    }
    default {
        puts stderr "usage: tclsh blocks/biasgen/analysis.tcl table|report|runs|variants ..."
        exit 2
    }
}
