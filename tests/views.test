package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
foreach step {template views} {
    source [file join $here .. axtune $step.tcl]
}
set cases [file join $here cases views]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# MCON OBSTRUCTIONS

test views-contacts "the mcon rectangles of a layout in Magic's units" -body {
    axtune::views::contacts [file join $cases cell.mag] viali
} -result {{29 799 63 833} {121 -17 155 17}}

test views-contacts-missing "a missing layout fails" -body {
    axtune::views::contacts [file join $cases no_such.mag] viali
} -returnCodes error -match glob -result "views: no layout *"

test views-contacts-garbled "a short rectangle among the contacts fails" -body {
    axtune::views::contacts [file join $cases garbled.mag] viali
} -returnCodes error -match glob -result "*has the line 'rect 121 -17 155' among its viali"

test views-cuts-into-obs "the cuts join the end of an OBS that the macro has" -body {
    set text [axtune::views::add_cuts [read_case with_obs.lef] axtune_case {{29 799 63 833}}]
    lrange [split $text \n] 11 16
} -result {{        RECT 0.195 0.345 0.365 3.745 ;} {      LAYER mcon ;} {        RECT 0.145 3.995 0.315 4.165 ;} {  END} {END axtune_case} {END LIBRARY}}

test views-cuts-new-obs "a macro without OBS gets one for the cuts" -body {
    set text [axtune::views::add_cuts [read_case without_obs.lef] axtune_case {{29 799 63 833} {121 -17 155 17}}]
    lrange [split $text \n] 8 15
} -result {{  END A} {  OBS} {      LAYER mcon ;} {        RECT 0.145 3.995 0.315 4.165 ;} {        RECT 0.605 -0.085 0.775 0.085 ;} {  END} {END axtune_case} {END LIBRARY}}

test views-cuts-none "a cell without contacts keeps its LEF" -body {
    expr {[axtune::views::add_cuts [read_case without_obs.lef] axtune_case {}] eq [read_case without_obs.lef]}
} -result 1

test views-cuts-unended "a LEF whose macro does not end fails" -body {
    axtune::views::add_cuts [read_case unended.lef] axtune_case {{29 799 63 833}}
} -returnCodes error -result {views: the LEF of axtune_case does not end}

cleanupTests
