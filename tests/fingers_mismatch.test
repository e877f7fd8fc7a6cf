# The mismatch bench on the finger-level netlist, three samples at each of the ten
# locked corners, through signoff sim: no run may void, and every run must print
# its figures.

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] fingers_runs.tcl]

set scratch [fileutil::maketempdir -prefix swing_fingers_mismatch]
set samples 3
lassign [fingers::run $scratch mismatch $fingers::corners $samples] status output

test finger-mismatch-sim-1 {signoff sim ends without an error on the mismatch bench} -body {
    set status
} -result 0

test finger-mismatch {the mismatch bench runs void-free with every figure, three samples at the ten corners} -body {
    fingers::check $output $scratch mismatch $fingers::corners $samples
} -result {}

test finger-mismatch-runs-1 {signoff sim ran no sample at a corner that is not locked} -body {
    fingers::extra_runs $scratch $fingers::corners
} -result {}

file delete -force $scratch
cleanupTests
