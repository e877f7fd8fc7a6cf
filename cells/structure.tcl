# Runs the structure check on every cell of cells/primitives.txt in build/mag, from
# the project's root under magic -dnull -noconsole with the kit's magicrc.

package require swing

set root [pwd]
set work [file join $root build structure]
file delete -force $work
if {[catch {
    set grid [swing::read_grid [file join $root cells primitives.txt]]
    set findings [swing::check_structure $grid [file join $root build mag] $work]
} message]} {
    puts stderr "structure: $message"
    exit 1
}
foreach finding $findings {
    puts "structure: $finding"
}
if {[llength $findings]} {
    puts "structure: [llength $findings] findings in [llength $grid] cells"
    exit 1
}
puts "structure: [llength $grid] cells, no findings"
exit 0
