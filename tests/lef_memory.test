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

# A cell whose file another Magic session holds. Magic opens such a file read-only,
# and lef write then leaves out the LEF header, because the cell is not the edit root.
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# A Magic session that has loaded CELL from MAG_DIR, and holds it until its input is
# closed
proc holder {mag_dir cell} {
    global magicrc scratch
    set script [file join $scratch hold_$cell.tcl]
    fileutil::writeFile $script "addpath [list $mag_dir]\nload $cell -silent\nputs held\nflush stdout\n"
    set channel [open |[list timeout 600 magic -dnull -noconsole -rcfile $magicrc $script 2>@1] r+]
    while {[gets $channel line] >= 0} {
        if {$line eq "held"} {
            return $channel
        }
    }
    catch {close $channel}
    error "the session that was to hold $cell ended first"
}

# Write the LEF of CELL from MAG_DIR into OUT_DIR with the package in PACKAGE_ROOT,
# returning what the session printed
proc write_one {package_root mag_dir cell out_dir} {
    global magicrc scratch
    set script [file join $scratch write_$cell.tcl]
    fileutil::writeFile $script [string map [list @MAG@ [list $mag_dir] @CELL@ $cell @OUT@ [list $out_dir]] {package require swing
addpath @MAG@
swing::write_lef @CELL@ @OUT@ "tests/lef_memory.test"
puts "lef written"
exit 0
}]
    return [exec env TCLLIBPATH=[list $package_root] timeout 600 \
        magic -dnull -noconsole -rcfile $magicrc $script << {} 2>@1]
}

# The writer stops rather than keep a LEF without its header
test lef-held-cell-stops {} -body {
    set out [file join $scratch held]
    set channel [holder [file join $root build mag] ring_p]
    set output [write_one $root [file join $root build mag] ring_p $out]
    close $channel
    list [regexp -line {is already locked} $output] [regexp -line {^lef written$} $output] \
        [string match "*: ring_p: Magic wrote its LEF without the header, because the cell*" $output] \
        [file exists [file join $out ring_p.lef]]
} -result {1 0 1 0}

# The same cell once the other session has let it go
test lef-cell-let-go-keeps-header {} -body {
    set out [file join $scratch let_go]
    close [holder [file join $root build mag] ring_p]
    set output [write_one $root [file join $root build mag] ring_p $out]
    set written [split [fileutil::cat [file join $out ring_p.lef]] \n]
    set built [split [fileutil::cat [file join $root build lef ring_p.lef]] \n]
    list [regexp -line {is already locked} $output] [regexp -line {^lef written$} $output] \
        [lindex $written 1] [expr {[lrange $written 1 end] eq [lrange $built 1 end]}]
} -result {0 1 {VERSION 5.7 ;} 1}

file delete -force $scratch
cleanupTests
