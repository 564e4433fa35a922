# The row of a corner in the built measure file of a cell, as a dict by
# column, read here without read_csv, which has a known miss in
# tests/measure.test.
proc measured_row {cell corner} {
    global root
    set path [file join $root build measure $cell.csv]
    if {![file exists $path]} {
        error "no measure file build/measure/$cell.csv; run make measure first"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set names [split [lindex $lines 0] ,]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {
            error "build/measure/$cell.csv has a row of [llength $fields] fields under [llength $names] names"
        }
        set row [dict create]
        foreach name $names value $fields {
            dict set row $name $value
        }
        if {[dict get $row corner] eq $corner} {
            return $row
        }
    }
    error "build/measure/$cell.csv has no row at $corner"
}
