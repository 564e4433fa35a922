package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
foreach step {template netlist function characterise measure size} {
    source [file join $root axtune $step.tcl]
}

# COMMITTED SIZING RECORDS
# Each committed record's chosen row must be feasible and must be the sizes
# of the committed schematic, unless the record says why it was not written
# back.
foreach record [lsort [glob -nocomplain -directory [file join $root cells] */sizing.csv]] {
    set cell [file tail [file dirname $record]]
    test sizing-record-$cell "the chosen row of $cell is feasible and is its schematic" -body {
        set channel [open $record]
        set text [read $channel]
        close $channel
        set comments [lsearch -all -inline [split $text \n] #*]
        set table [join [lsearch -all -inline -not [split $text \n] #*] \n]
        close [file tempfile table_path axtune_sizing_record]
        set channel [open $table_path w]
        puts -nonewline $channel $table
        close $channel
        set chosen [axtune::size::chosen_row $table_path]
        file delete $table_path
        if {$chosen eq ""} {
            error "no chosen row"
        }
        lassign $chosen number row
        set plan [axtune::netlist::read_plan [file join $root cells $cell cell.tcl]]
        set channel [open [file join $root cells $cell $cell.sch]]
        set schematic [read $channel]
        close $channel
        set sizes [axtune::size::schematic_sizes $schematic [dict get $plan groups]]
        set differ {}
        dict for {group values} $sizes {
            foreach field {w l fingers} {
                if {[dict get $row ${group}_$field] != [dict get $values $field]} {
                    lappend differ "$group $field [dict get $row ${group}_$field] in the record, [dict get $values $field] drawn"
                }
            }
        }
        set written [expr {[lsearch -glob $comments "# not written back*"] < 0}]
        list [dict get $row verdict] [expr {$written ? $differ : "not written back"}]
    } -result {feasible {}}
}

cleanupTests
