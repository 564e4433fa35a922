set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach step {template draw views} {
    source [file join $root axtune $step.tcl]
}
set cell $env(AXTUNE_CELL)
if {[catch {
    axtune::draw::paint build/plan/$cell.plan build/mag/$cell.mag
    axtune::views::write_lef $cell build/lef/$cell.lef
} message]} {
    puts stderr "axtune: $message"
    exit 1
}
quit -noprompt
