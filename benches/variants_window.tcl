# Post script of the variants bench: each style's output window and swing, from the
# sweeps that the deck wrote into $SIGNOFF_DIR

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require swing

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "variants_window: $name is not set; signoff sets it for a post script"
        exit 1
    }
}
if {[catch {swing::sweep::figures $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} result]} {
    puts stderr "variants_window: $result"
    exit 1
}
lassign $result figures notes
foreach note $notes {
    puts $note
}
foreach {name value} $figures {
    puts "$name = [format %.6g $value]"
}
