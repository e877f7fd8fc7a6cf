# The noise bench on the finger-level netlist at the first five of the ten locked
# corners, in the order of signoff/biasgen.limits.toml, through signoff sim: no run
# may void, and every run must print its figures. fingers_noise_b.test takes the
# other five.

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] fingers_runs.tcl]

set scratch [fileutil::maketempdir -prefix swing_fingers_noise]
set corners [lindex $fingers::noise_halves 0]
lassign [fingers::run $scratch noise $corners 0] status output

test finger-noise-a-sim-1 {signoff sim ends without an error on the noise bench} -body {
    set status
} -result 0

test finger-noise-a {the noise bench runs void-free with every figure at its five corners} -body {
    fingers::check $output $scratch noise $corners 0
} -result {}

test finger-noise-a-runs-1 {signoff sim ran no bench at a corner it was not given} -body {
    fingers::extra_runs $scratch $corners
} -result {}

file delete -force $scratch
cleanupTests
