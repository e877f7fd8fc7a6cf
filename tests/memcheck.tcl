# Memory check of the LEF writer: the built cells are written again by swing::write_lef
# in Magic under valgrind's memcheck, and every log valgrind leaves is read. The check
# fails on any error, and also when valgrind is missing, a log is missing or garbled,
# Magic's own binary was not traced, or Magic did not write every LEF.

package require fileutil

namespace eval memcheck {
    # The magic command is a shell wrapper that execs this binary under -dnull
    variable magic_binary magicdnull
    variable timeout 600
}

# Errors, contexts and program of one memcheck log
proc memcheck::read_log {path} {
    if {![file isfile $path]} {
        error "memcheck: no valgrind log at $path"
    }
    set program ""
    set summaries {}
    foreach line [split [fileutil::cat $path] \n] {
        if {[regexp {^==\d+== Command: (\S+)} $line -> command]} {
            set program $command
        } elseif {[string match "*ERROR SUMMARY*" $line]} {
            if {![regexp {^==\d+== ERROR SUMMARY: (\d+) errors from (\d+) contexts \(suppressed: \d+ from \d+\)$} \
                    $line -> errors contexts]} {
                error "memcheck: $path: summary line not understood: $line"
            }
            lappend summaries [list $errors $contexts]
        }
    }
    if {$program eq ""} {
        error "memcheck: $path names no command"
    }
    if {[llength $summaries] != 1} {
        error "memcheck: $path holds [llength $summaries] ERROR SUMMARY lines, not one"
    }
    lassign [lindex $summaries 0] errors contexts
    dict create program $program errors $errors contexts $contexts
}

# Errors and contexts summed over every log of one run. One of the logs must be of the
# given program, so that a run which traced only a wrapper script cannot pass.
proc memcheck::summary {paths program} {
    if {![llength $paths]} {
        error "memcheck: valgrind left no log"
    }
    set errors 0
    set contexts 0
    set traced 0
    foreach path $paths {
        set log [read_log $path]
        incr errors [dict get $log errors]
        incr contexts [dict get $log contexts]
        if {[file tail [dict get $log program]] eq $program} {
            set traced 1
        }
    }
    if {!$traced} {
        error "memcheck: no log of $program among [llength $paths] logs"
    }
    dict create errors $errors contexts $contexts logs [llength $paths]
}

# The summary of a run as text, or an error when any log holds a single error
proc memcheck::clean {paths program} {
    set totals [summary $paths $program]
    dict with totals {}
    if {$errors} {
        error "memcheck: valgrind reports $errors errors from $contexts contexts"
    }
    return "$errors errors from $contexts contexts in $logs logs"
}

# Write the LEF of every cell in mag_dir again, into work_dir, with the swing package
# found under package_root, in Magic under valgrind. Returns the summary of the run;
# stops with every finding when anything is wrong.
proc memcheck::check_lef {valgrind package_root mag_dir work_dir} {
    variable magic_binary
    variable timeout
    global env

    if {[auto_execok $valgrind] eq ""} {
        error "memcheck: $valgrind is not on the PATH, and the memory check needs it"
    }
    if {[auto_execok magic] eq ""} {
        error "memcheck: magic is not on the PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "memcheck: PDK_ROOT must point at the folder that holds sky130A"
    }
    set cells [lmap path [lsort [glob -nocomplain -directory $mag_dir *.mag]] {
        file rootname [file tail $path]
    }]
    if {![llength $cells]} {
        error "memcheck: no built cell in $mag_dir"
    }

    file mkdir $work_dir
    set lef_dir [file join $work_dir lef]
    set script [string map [list @MAG@ [list [file normalize $mag_dir]] @LEF@ [list $lef_dir] \
            @CELLS@ [list $cells]] {package require swing
addpath @MAG@
set written 0
foreach cell @CELLS@ {
    swing::write_lef $cell @LEF@ "tests/memcheck.tcl under valgrind"
    incr written
}
puts "memcheck: $written LEF written"
exit 0
}]
    fileutil::writeFile [file join $work_dir session.tcl] $script
    foreach old [glob -nocomplain -directory $work_dir valgrind.*.log] {
        file delete $old
    }

    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved [array get env TCLLIBPATH]
    set env(TCLLIBPATH) [list [file normalize $package_root]]
    set here [pwd]
    cd $work_dir
    set status 0
    if {[catch {
        exec timeout $timeout $valgrind --tool=memcheck --trace-children=yes \
            --log-file=valgrind.%p.log \
            magic -dnull -noconsole -rcfile $magicrc session.tcl << {} 2>@1
    } output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    cd $here
    unset env(TCLLIBPATH)
    array set env $saved

    set findings {}
    if {$status != 0} {
        set tail [lrange [split [string trimright $output \n] \n] end-4 end]
        lappend findings "Magic under valgrind exited with status $status ([join $tail { / }])"
    }
    if {![regexp {memcheck: (\d+) LEF written} $output -> written]} {
        set written 0
    }
    if {$written != [llength $cells]} {
        lappend findings "Magic wrote $written of [llength $cells] LEF"
    }
    set logs [lsort [glob -nocomplain -directory $work_dir valgrind.*.log]]
    if {[catch {clean $logs $magic_binary} verdict]} {
        lappend findings [string map {"memcheck: " ""} $verdict]
    }
    if {[llength $findings]} {
        error "memcheck: LEF writing: [join $findings {; }]"
    }
    return "$verdict, $written LEF written"
}
