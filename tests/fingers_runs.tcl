# Shared by the finger-level test files: the locked corners, a signoff sim run on the
# finger-level netlist, and what is wrong with one of its run folders. The benches
# are split over five files so that each ends well inside the runner's limit of
# 900 s a file on two cores. At commit 22f9b05, with signoff sim under taskset on two
# cores of its own, the six short benches took 223 s, the mismatch bench 207 s and
# the noise bench 661 s at the ten corners, so the noise bench runs five corners a
# file. The variants bench took 213 s with two jobs on an idle machine. Those times
# are of the benches' full form. The files run the short form, the default of
# signoff/biasgen.toml, in which every bench takes a fraction of that.

package require fileutil

namespace eval fingers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlist tests/cases/biasgen/biasgen_fingers.spice
    variable jobs [exec nproc]

    # The ten locked corners in the order of signoff/biasgen.limits.toml, and the
    # two halves that the noise files take
    variable corners {tt ss_hot_low ss_cold_low ff_cold_high ff_hot_high ff_hot_low
                      sf_cold_low fs_hot_high ss_res_low ff_res_high}
    variable noise_halves [list [lrange $corners 0 4] [lrange $corners 5 9]]

    # Figures each bench must print, beside the delivered currents
    variable figures {
        compliance {sink_err_pct source_err_pct}
        rout       {sink_mohm source_mohm}
        line       {sink_pct source_pct}
        psr        {sink_us source_us}
        startup    {sink_t90_us source_t90_us kick_na}
        ripple     {sink_us source_us}
        noise      {sink_disturb_pct source_disturb_pct}
        mismatch   {sink_ratio_pct source_ratio_pct}
        variants   {stacked_swing_v follower_swing_v highswing_swing_v follower_copy_pct
                    follower_headroom_v}
    }
}

# Run signoff sim from the project's root, returning {status output}
proc fingers::sim {args} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim {*}$args 2>@1} output]
    cd $here
    return [list $status $output]
}

# Run benches on the finger-level netlist into folder, with samples mismatch samples
# a corner, returning {status output}. With no corners given, each row runs at its
# own corners, which are the ten for every row bench; given corners, signoff sim
# judges every row at each of them, so that the project rows held at tt alone
# would miss at the others.
proc fingers::run {folder benches corners samples} {
    variable netlist
    variable jobs
    set at {}
    if {[llength $corners] > 0} {
        set at [list --corner [join $corners ,]]
    }
    return [sim signoff/biasgen.toml {*}$benches --samples $samples {*}$at \
        -j $jobs --out $folder -D netlist=$netlist]
}

# What is wrong with one run folder: a void, a missing log or a figure that is
# missing or no number
proc fingers::problems {output folder bench run} {
    variable figures
    set found {}
    if {[regexp -line "^$bench $run: ngspice: (.*)$" $output -> message]} {
        lappend found "$bench $run voided: $message"
    }
    set path [file join $folder spec $bench $run run.log]
    if {![file exists $path]} {
        return [lappend found "$bench $run: no run log"]
    }
    set log [fileutil::cat $path]
    set post [file join $folder spec $bench $run post.log]
    if {[file exists $post]} {
        append log [fileutil::cat $post]
    }
    foreach figure [concat isnk_ua isrc_ua [dict get $figures $bench]] {
        if {![regexp -line "^$figure = (\\S+)$" $log -> value]} {
            lappend found "$bench $run: no $figure"
        } elseif {![string is double -strict $value]} {
            lappend found "$bench $run: $figure = $value"
        }
    }
    return $found
}

# Everything wrong with one bench's runs at the given corners, one line each
proc fingers::check {output folder bench corners samples} {
    set found {}
    foreach corner $corners {
        if {$samples > 0} {
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend found {*}[problems $output $folder $bench ${corner}_sample_$sample]
            }
        } else {
            lappend found {*}[problems $output $folder $bench $corner]
        }
    }
    return [join $found \n]
}

# Runs in folder at a corner that was not asked for
proc fingers::extra_runs {folder corners} {
    set extra {}
    foreach path [glob -nocomplain -directory $folder spec/*/*] {
        set run [file tail $path]
        regsub {_sample_\d+$} $run {} corner
        if {$corner ni $corners} {
            lappend extra $run
        }
    }
    return $extra
}
