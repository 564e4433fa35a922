proc fail {message} {
    puts stderr "leak_agreement: $message"
    exit 1
}

# A finite number; Tcl reads nan and inf as doubles too.
proc is_number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value * 1.0}} product]
        && $product == $product && abs($product) < 1e300}]
}

proc read_text {path what} {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
    if {[catch {open $path} channel]} {
        fail "cannot read the $what: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# A leakage that can stand under a ratio: a finite number above zero.
proc leakage {value where} {
    if {![is_number $value]} {
        fail "$where is '$value', not a number"
    }
    if {$value <= 0} {
        fail "$where is $value, not above zero"
    }
    return [expr {double($value)}]
}

# RUN LOG
# ngspice prints a vector of the constant plot as const.leak, so a plot name
# before the figure's name is allowed.
proc deck_leakage {log name} {
    set found {}
    foreach line [split [read_text $log "run log"] \n] {
        if {[regexp [format {^\s*(?:[A-Za-z]\w*\.)?%s\s*=\s*(\S*)} $name] $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        fail "$log has no line '$name = N'"
    }
    if {[llength $found] > 1} {
        fail "$log gives $name [llength $found] times"
    }
    return [leakage [lindex $found 0] "the deck's $name in $log"]
}

# MEASURE FILE
# Columns are found by their names in the header, since more may be added.
proc measured_leakage {csv corner column} {
    set lines {}
    foreach line [split [read_text $csv "measure file"] \n] {
        set line [string trimright $line \r]
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        fail "$csv is empty"
    }
    set header [split [lindex $lines 0] ,]
    foreach name [list corner $column] {
        if {$name ni $header} {
            fail "$csv has no column $name in its header '[lindex $lines 0]'"
        }
    }
    set corner_column [lsearch -exact $header corner]
    set leakage_column [lsearch -exact $header $column]
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "$csv has a row of [llength $fields] fields under a header of [llength $header]: '$line'"
        }
        if {[lindex $fields $corner_column] eq $corner} {
            lappend found [lindex $fields $leakage_column]
        }
    }
    if {[llength $found] == 0} {
        fail "$csv has no row for the corner $corner"
    }
    if {[llength $found] > 1} {
        fail "$csv has [llength $found] rows for the corner $corner"
    }
    return [leakage [lindex $found 0] "$column at $corner in $csv"]
}

proc main {arguments} {
    global env
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        fail "usage: tclsh benches/leak_agreement.tcl CELL ?MEASURE_CSV?"
    }
    lassign $arguments cell csv
    if {$csv eq ""} {
        set csv [file join build measure $cell.csv]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; signoff sets it for a bench's post script"
        }
    }
    # A ratio is right only when both of its currents are, so the kit cell's
    # figure is held against make measure too.
    set log [file join $env(SIGNOFF_DIR) run.log]
    set figures {}
    foreach {name column} {leak leakage_a hd_leak hd_leakage_a} {
        set deck [deck_leakage $log $name]
        set measured [measured_leakage $csv $env(SIGNOFF_CORNER) $column]
        lappend figures "${name}_agreement = [format %.6g [expr {$deck / $measured}]]"
    }
    puts [join $figures \n]
}

main $argv
