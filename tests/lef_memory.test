# The LEF writer under valgrind, and the reading of valgrind's logs

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests memcheck.tcl]
set cases [file join $root tests cases valgrind]
set scratch [fileutil::maketempdir -prefix swing_memcheck]

proc logs {args} {
    lmap name $args {file join $::cases $name.txt}
}

# Log reading
test memcheck-clean-run {} -body {
    memcheck::clean [logs magic_clean wrapper_clean] magicdnull
} -result {0 errors from 0 contexts in 2 logs}

test memcheck-one-error-fails {} -body {
    memcheck::clean [logs magic_one_error wrapper_clean] magicdnull
} -returnCodes error -result {memcheck: valgrind reports 1 errors from 1 contexts}

test memcheck-one-error-fails-other-order {} -body {
    memcheck::clean [logs wrapper_clean magic_one_error] magicdnull
} -returnCodes error -result {memcheck: valgrind reports 1 errors from 1 contexts}

test memcheck-wrapper-errors-count {} -body {
    memcheck::clean [logs magic_clean wrapper_two_errors] magicdnull
} -returnCodes error -result {memcheck: valgrind reports 2 errors from 1 contexts}

test memcheck-wrapper-errors-count-other-order {} -body {
    memcheck::clean [logs wrapper_two_errors magic_clean] magicdnull
} -returnCodes error -result {memcheck: valgrind reports 2 errors from 1 contexts}

test memcheck-errors-add-up {} -body {
    memcheck::summary [logs magic_one_error wrapper_two_errors] magicdnull
} -result {errors 3 contexts 2 logs 2}

test memcheck-wrapper-alone-fails {} -body {
    memcheck::clean [logs wrapper_clean] magicdnull
} -returnCodes error -result {memcheck: no log of magicdnull among 1 logs}

test memcheck-no-logs-fails {} -body {
    memcheck::clean {} magicdnull
} -returnCodes error -result {memcheck: valgrind left no log}

test memcheck-missing-log-fails {} -body {
    memcheck::clean [logs magic_clean no_such_log] magicdnull
} -returnCodes error -match glob -result {memcheck: no valgrind log at *no_such_log.txt}

test memcheck-garbled-summary-fails {} -body {
    memcheck::clean [logs magic_garbled_summary wrapper_clean] magicdnull
} -returnCodes error -match glob -result {memcheck: *magic_garbled_summary.txt: summary line not understood: *}

test memcheck-cut-short-fails {} -body {
    memcheck::clean [logs magic_cut_short wrapper_clean] magicdnull
} -returnCodes error -match glob -result {memcheck: *magic_cut_short.txt holds 0 ERROR SUMMARY lines, not one}

test memcheck-two-summaries-fail {} -body {
    memcheck::clean [logs magic_two_summaries] magicdnull
} -returnCodes error -match glob -result {memcheck: *magic_two_summaries.txt holds 2 ERROR SUMMARY lines, not one}

test memcheck-no-command-fails {} -body {
    memcheck::clean [logs magic_no_command wrapper_clean] magicdnull
} -returnCodes error -match glob -result {memcheck: *magic_no_command.txt names no command}

# LEF writing of the built cells
set built [lmap path [glob -nocomplain -directory [file join $root build mag] *.mag] {
    file rootname [file tail $path]
}]

test lef-memory-built-cells {} -body {
    memcheck::check_lef valgrind $root [file join $root build mag] [file join $scratch clean]
} -match glob -result "0 errors from 0 contexts in * logs, [llength $built] LEF written"

test lef-memory-same-lef-as-build {} -body {
    set differing {}
    foreach cell [lsort $built] {
        set written [file join $scratch clean lef $cell.lef]
        set body [lrange [split [fileutil::cat $written] \n] 1 end]
        set expected [lrange [split [fileutil::cat [file join $root build lef $cell.lef]] \n] 1 end]
        if {$body ne $expected} {
            lappend differing $cell
        }
    }
    list [llength $built] $differing
} -result [list [llength $built] {}]

test lef-memory-no-valgrind-fails {} -body {
    memcheck::check_lef no-such-valgrind $root [file join $root build mag] [file join $scratch none]
} -returnCodes error -result {memcheck: no-such-valgrind is not on the PATH, and the memory check needs it}

test lef-memory-no-cells-fails {} -body {
    file mkdir [file join $scratch empty]
    memcheck::check_lef valgrind $root [file join $scratch empty] [file join $scratch none]
} -returnCodes error -match glob -result {memcheck: no built cell in *empty}

# The writer with -hide restored, in a copy of the package
test lef-memory-hide-fault-caught {} -body {
    set copy [file join $scratch hide]
    file mkdir $copy
    file copy [file join $root swing] $copy
    exec patch -p1 -s -d $copy < [file join $root tests faults lef_hide.patch]
    memcheck::check_lef valgrind $copy [file join $root build mag] [file join $scratch hide_run]
} -returnCodes error -match glob -result {memcheck: LEF writing: *valgrind reports * errors from * contexts*}

file delete -force $scratch
cleanupTests
