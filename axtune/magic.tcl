set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach step {template draw views} {
    source [file join $root axtune $step.tcl]
}
set cell $env(AXTUNE_CELL)
# A sizing evaluation draws into a folder of its own.
set build [expr {[info exists env(AXTUNE_BUILD)] ? $env(AXTUNE_BUILD) : "build"}]
if {[catch {
    file mkdir $build/mag $build/lef
    axtune::draw::paint $build/plan/$cell.plan $build/mag/$cell.mag
    axtune::views::write_lef $cell $build/mag/$cell.mag $build/lef/$cell.lef
} message]} {
    puts stderr "axtune: $message"
    exit 1
}
quit -noprompt
