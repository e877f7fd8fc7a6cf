# Writes the GDS of every built cell into build/gds, from the project's root under
# magic -dnull -noconsole with the kit's magicrc.

package require swing

set root [pwd]
set out [file join $root build gds]
file mkdir $out
set count 0
if {[catch {
    foreach entry [swing::read_grid [file join $root cells primitives.txt]] {
        set cell [lindex $entry 0]
        load [file join $root build mag $cell] -silent
        gds write [file join $out $cell.gds]
        incr count
    }
} message]} {
    puts stderr "gds: $message"
    exit 1
}
puts "gds: $count cells written"
exit 0
