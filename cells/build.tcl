# Draws every cell of cells/primitives.txt into build/, run from the project's root
# under magic -dnull -noconsole with the kit's magicrc. The package is found through
# TCLLIBPATH, as in a designer's session.

package require swing

set root [pwd]
swing::output [file join $root build mag] [file join $root build spice]

set cells {}
if {[catch {swing::read_grid [file join $root cells primitives.txt]} grid]} {
    puts stderr "build: $grid"
    exit 1
}
foreach entry $grid {
    lassign $entry cell primitive parameters
    if {[catch {swing::$primitive $cell {*}$parameters} message]} {
        puts stderr "build: $message"
        exit 1
    }
    swing::write_lef $cell [file join $root build lef] "cells/build.tcl from cells/primitives.txt"
    lappend cells $cell
}

puts "build: [llength $cells] cells drawn"
exit 0
