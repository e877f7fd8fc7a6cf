# Every row bench on the finger-level netlist at the ten locked corners, through
# signoff sim, as the extraction will be run: no run may void, and every run must
# print its figures. The line bench without uic must void at ss_cold_low.

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist tests/cases/biasgen/biasgen_fingers.spice
set scratch [fileutil::maketempdir -prefix swing_fingers_benches]
set jobs [exec nproc]

set corners {tt ss_hot_low ss_cold_low ff_cold_high ff_hot_high ff_hot_low sf_cold_low
             fs_hot_high ss_res_low ff_res_high}
set samples 3

# Figures each bench must print, beside the delivered currents
set benches {
    compliance {sink_err_pct source_err_pct}
    rout       {sink_mohm source_mohm}
    line       {sink_pct source_pct}
    psr        {sink_us source_us}
    startup    {sink_t90_us source_t90_us kick_na}
    ripple     {sink_us source_us}
    noise      {sink_disturb_pct source_disturb_pct}
    mismatch   {sink_ratio_pct source_ratio_pct}
}

# Run signoff sim from the project's root, returning {status output}
proc sim {args} {
    set here [pwd]
    cd $::root
    set status [catch {exec signoff sim {*}$args 2>@1} output]
    cd $here
    return [list $status $output]
}

# What is wrong with one run folder: a void, a missing log or a figure that is
# missing or no number
proc problems {output folder bench run figures} {
    set found {}
    if {[regexp -line "^$bench $run: ngspice: (.*)$" $output -> message]} {
        lappend found "$bench $run voided: $message"
    }
    set path [file join $::scratch $folder spec $bench $run run.log]
    if {![file exists $path]} {
        return [lappend found "$bench $run: no run log"]
    }
    set log [fileutil::cat $path]
    foreach figure [concat isnk_ua isrc_ua $figures] {
        if {![regexp -line "^$figure = (\\S+)$" $log -> value]} {
            lappend found "$bench $run: no $figure"
        } elseif {![string is double -strict $value]} {
            lappend found "$bench $run: $figure = $value"
        }
    }
    return $found
}

# Row benches without mismatch at every corner, then the mismatch bench with a few
# samples at every corner
set row_benches [lsearch -all -inline -not -exact [dict keys $benches] mismatch]
lassign [sim signoff/biasgen.toml {*}$row_benches --samples 0 -j $jobs \
    --out [file join $scratch rows] -D netlist=$netlist] rows_status rows_output
lassign [sim signoff/biasgen.toml mismatch --samples $samples --corner [join $corners ,] -j $jobs \
    --out [file join $scratch mismatch] -D netlist=$netlist] mismatch_status mismatch_output

test finger-sim-1 {signoff sim ends without an error on the row benches and on mismatch} -body {
    list $rows_status $mismatch_status
} -result {0 0}

dict for {bench figures} $benches {
    test finger-$bench "the $bench bench runs void-free with every figure at the ten corners" -body {
        set found {}
        foreach corner $corners {
            if {$bench eq "mismatch"} {
                for {set sample 1} {$sample <= $samples} {incr sample} {
                    lappend found {*}[problems $mismatch_output mismatch $bench ${corner}_sample_$sample $figures]
                }
            } else {
                lappend found {*}[problems $rows_output rows $bench $corner $figures]
            }
        }
        join $found \n
    } -result {}
}

test finger-runs-1 {signoff sim ran no bench at a corner that is not locked} -body {
    set extra {}
    foreach folder [glob -nocomplain -directory $scratch */spec/*/*] {
        set run [file tail $folder]
        regsub {_sample_\d+$} $run {} corner
        if {$corner ni $corners} {
            lappend extra $run
        }
    }
    set extra
} -result {}

# The planted bench: the line bench with its operating points back
test finger-uic-1 {the line bench without uic voids at ss_cold_low on the finger-level netlist} -body {
    set tree [file join $scratch no_uic]
    file mkdir [file join $tree benches]
    file copy [file join $root benches line.sp] [file join $tree benches]
    exec patch -s -p1 -d $tree -i [file join $root tests faults line_without_uic.patch]
    set config [file join $tree no_uic.toml]
    fileutil::writeFile $config [join [list \
        {include = "signoff/biasgen.limits.toml"} \
        {[library]} \
        {cells = ["biasgen", "mirror_n", "mirror_p"]} \
        {layout = ""} \
        "schematic = \"$netlist\"" \
        {[[bench]]} \
        {name = "line"} \
        "deck = \"[file join $tree benches line.sp]\""] \n]\n
    lassign [sim $config line --corner ss_cold_low --samples 0 --out [file join $tree out]] status output
    list [expr {$status != 0}] [regexp -line {^line ss_cold_low: ngspice: Error: .* out of range} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
