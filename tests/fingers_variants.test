# The variants bench on the finger-level netlist at the ten locked corners, through
# signoff sim with its post script: no run may void, and every run must print its
# figures.

package require tcltest 2
namespace import tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] fingers_runs.tcl]

set scratch [fileutil::maketempdir -prefix swing_fingers_variants]
lassign [fingers::run $scratch variants {} 0] status output

test finger-variants-sim-1 {signoff sim ends without an error on the variants bench} -body {
    set status
} -result 0

test finger-variants {the variants bench runs void-free with every figure at the ten corners} -body {
    fingers::check $output $scratch variants $fingers::corners 0
} -result {}

test finger-variants-runs-1 {signoff sim ran no bench at a corner that is not locked} -body {
    fingers::extra_runs $scratch $fingers::corners
} -result {}

file delete -force $scratch
cleanupTests
