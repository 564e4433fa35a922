package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
foreach step {template netlist function characterise measure size evaluate} {
    source [file join $root axtune $step.tcl]
}
set cases [file join $here cases size_evaluation]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# einvn_1's schematic at its starting sizes, before the sizing run.
set einvn [read_text [file join $cases einvn_start.sch]]
set einvn_groups [dict get [axtune::netlist::read_plan [file join $root cells axtune_einvn_1 cell.tcl]] groups]

# SCHEMATIC SIZES

test size-evaluation-sizes "the sizes of each group of einvn_1's schematic" -body {
    axtune::evaluate::schematic_sizes $einvn $einvn_groups
} -result {output_pull_up {w 1 l 0.15 fingers 1} output_pull_down {w 0.65 l 0.15 fingers 1} enable_pull_up {w 0.42 l 0.15 fingers 1} enable_pull_down {w 0.42 l 0.15 fingers 1}}

test size-evaluation-write "a written point reads back, and only its sizes change" -body {
    set point [axtune::evaluate::schematic_sizes $einvn $einvn_groups]
    dict set point output_pull_up {w 1.2 l 0.25 fingers 2}
    set text [axtune::evaluate::write_schematic $einvn $einvn_groups $point]
    set changed {}
    foreach old [split $einvn \n] new [split $text \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [dict get [axtune::evaluate::schematic_sizes $text $einvn_groups] output_pull_up] $changed
} -result {{w 1.2 l 0.25 fingers 2} {W=1.2 L=0.25 nf=2 W=1.2 L=0.25 nf=2}}

test size-evaluation-unequal "a group whose devices differ fails" -body {
    axtune::evaluate::schematic_sizes [read_text [file join $cases unequal.sch]] $einvn_groups
} -returnCodes error -result {size: group output_pull_up has MP_TE at {w 0.8 l 0.15 fingers 1} and another device at {w 1 l 0.15 fingers 1}}

test size-evaluation-missing-device "a group device that the schematic lacks fails" -body {
    axtune::evaluate::schematic_sizes $einvn {output_pull_up {MP_A MP_NONE}}
} -returnCodes error -result {size: the schematic has no device MP_NONE of group output_pull_up}

test size-evaluation-types "each group's type comes from its first device's symbol" -body {
    lmap group {output_pull_up output_pull_down enable_pull_up enable_pull_down} {
        axtune::evaluate::group_type $einvn [dict get $einvn_groups $group]
    }
} -result {pfet nfet pfet nfet}

test size-evaluation-type-missing "a group of a device that does not exist fails" -body {
    axtune::evaluate::group_type $einvn {MP_NONE}
} -returnCodes error -result {size: the schematic has no device MP_NONE}

# SIZING RECORD

# The second row is chosen, so its evaluation is number 2.
test size-evaluation-chosen "the chosen row and its evaluation number" -body {
    lassign [axtune::size::chosen_row [file join $cases record.csv]] number row
    list $number [dict get $row move] [dict get $row n_w]
} -result {2 {n w_down} 0.42}

test size-evaluation-none-chosen "a record with no chosen row gives nothing" -body {
    axtune::size::chosen_row [file join $cases none_chosen.csv]
} -result {}

test size-evaluation-two-chosen "a record with two chosen rows fails" -body {
    axtune::size::chosen_row [file join $cases two_chosen.csv]
} -returnCodes error -match glob -result {size: *two_chosen.csv has 2 chosen rows}

test size-evaluation-no-chosen-column "a record without the chosen column fails" -body {
    axtune::size::chosen_row [file join $cases no_chosen_column.csv]
} -returnCodes error -match glob -result {size: *no_chosen_column.csv has no chosen column}

test size-evaluation-no-record "a missing record fails" -body {
    axtune::size::chosen_row [file join $cases no_such_record.csv]
} -returnCodes error -match glob -result {size: no sizing record *no_such_record.csv}

cleanupTests
