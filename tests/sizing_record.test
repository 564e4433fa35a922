package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
foreach step {template netlist function characterise measure size evaluate} {
    source [file join $root axtune $step.tcl]
}

# COMMITTED SIZING RECORDS
# Each committed record's chosen row must be feasible and must be the sizes
# of the committed schematic. A record with no feasible point has none, and
# its start row is the schematic, which kept its sizes.
foreach record [lsort [glob -nocomplain -directory [file join $root cells] */sizing.csv]] {
    set cell [file tail [file dirname $record]]
    test sizing-record-$cell "the chosen row of $cell is feasible and is its schematic" -body {
        set sizing [axtune::size::read_record $record]
        set comments [dict get $sizing comments]
        set rows [dict get $sizing rows]
        set chosen [axtune::size::chosen $sizing]
        set problems {}
        if {[lsearch -glob $comments "no feasible point*"] >= 0} {
            if {$chosen ne ""} {
                lappend problems "a chosen row"
            }
            foreach row $rows {
                if {[dict get $row verdict] eq "feasible"} {
                    lappend problems "a feasible row"
                }
            }
            set row [lindex $rows 0]
        } elseif {$chosen eq ""} {
            error "no chosen row"
        } else {
            set row [lindex $chosen 1]
            if {[dict get $row verdict] ne "feasible"} {
                lappend problems "the chosen row is [dict get $row verdict]"
            }
            if {[lsearch -glob $comments "not written back*"] >= 0} {
                lappend problems "not written back"
            }
        }

        set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
        set channel [open [file join $root cells $cell $cell.sch]]
        set schematic [read $channel]
        close $channel
        set sizes [axtune::evaluate::schematic_sizes $schematic [dict get $plan groups]]
        dict for {group values} $sizes {
            foreach field {w l fingers} {
                if {[dict get $row ${group}_$field] != [dict get $values $field]} {
                    lappend problems "$group $field [dict get $row ${group}_$field] in the record, [dict get $values $field] drawn"
                }
            }
        }
        set problems
    } -result {}
}

cleanupTests
