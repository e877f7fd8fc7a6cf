# Runs every tcltest file in a tclsh of its own, then every sign-off configuration.
# A test counts as passed only when its file reported it so; a file that crashed or
# reported no totals is a failure of its own. Failures listed in tests/misses.txt
# are still counted, but do not fail the run.

set root [pwd]
set tests_dir [file join $root tests]
set timeout_tests 900
set timeout_signoff 1800

if {$argv eq "unit"} {
    set unit_only 1
} elseif {[llength $argv] == 0} {
    set unit_only 0
} else {
    puts stderr "usage: tclsh tests/run.tcl ?unit?"
    exit 2
}

# Listed misses
set misses [dict create]
set path [file join $tests_dir misses.txt]
if {[file exists $path]} {
    set in [open $path]
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $in
}

# Run a child with empty input and a time limit, returning {status output}
proc run_child {seconds args} {
    set channel [open |[list timeout $seconds {*}$args << {} 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            append output $message\n
        }
    }
    return [list $status $output]
}

proc tail {text count} {
    set lines [split [string trimright $text \n] \n]
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

set results {}

proc record {name passed} {
    global results
    lappend results [list $name $passed]
}

# Tcltest files
set env(TCLLIBPATH) [list $root]
foreach file [lsort [glob -nocomplain -directory $tests_dir *.test]] {
    set name [file tail $file]
    lassign [run_child $timeout_tests [info nameofexecutable] $file -verbose bpse] status output

    set passed {}
    set failed {}
    set totals {}
    set block 0
    set details {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            lappend passed $test
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> test]} {
            lappend failed $test
            lappend details "$test was skipped"
        } elseif {[regexp {^==== (\S+)\s.*FAILED$} $line -> test]} {
            if {$test ni $failed} {
                lappend failed $test
                set block 1
            } else {
                set block 0
                lappend details $line
                continue
            }
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total npass nskip nfail]} {
            set totals [list $total $npass $nskip $nfail]
        }
        if {$block} {
            lappend details $line
        }
    }

    # The file itself fails when it crashed or its counts do not add up.
    set trouble {}
    if {$totals eq ""} {
        set trouble "reported no tcltest totals (status $status)"
    } elseif {$status != 0} {
        set trouble "exited with status $status"
    } else {
        lassign $totals total npass nskip nfail
        if {$npass != [llength $passed] || $nskip + $nfail + [llength $passed] != $total
                || $nskip + $nfail != [llength $failed]} {
            set trouble "reported totals $totals that disagree with its test lines"
        }
    }

    foreach test $passed {
        record $test 1
    }
    foreach test $failed {
        record $test 0
    }
    set count_failed [llength $failed]
    if {$trouble ne ""} {
        record $name 0
        incr count_failed
    }
    puts "$name: [llength $passed] passed, $count_failed failed"
    if {[llength $details]} {
        puts [join $details \n]
    }
    if {$trouble ne ""} {
        puts "$name $trouble"
        puts [tail $output 20]
    }
}

# Sign-off configurations
if {!$unit_only} {
    foreach config [lsort [glob -nocomplain -directory [file join $root signoff] *.toml]] {
        if {[string match *.limits.toml $config]} {
            continue
        }
        set relative [file join signoff [file tail $config]]
        set name signoff-[file rootname [file tail $config]]
        lassign [run_child $timeout_signoff signoff run $relative] status output
        set verdict [lindex [split [string trimright $output \n] \n] end]
        set passed [expr {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]}]
        record $name $passed
        puts "$relative: $verdict"
        if {!$passed} {
            puts "$relative exited with status $status"
            puts [tail $output 10]
        }
    }
}

# Verdict
set count_passed 0
set count_failed 0
set unlisted 0
foreach result $results {
    lassign $result name passed
    if {$passed} {
        incr count_passed
        if {[dict exists $misses $name]} {
            puts "passed: $name is listed in tests/misses.txt and can come off the list"
        }
        continue
    }
    incr count_failed
    if {[dict exists $misses $name]} {
        puts "failed: $name (listed miss: [dict get $misses $name])"
    } else {
        puts "failed: $name"
        incr unlisted
    }
}
puts "$count_passed passed, $count_failed failed"
exit [expr {$unlisted ? 1 : 0}]
