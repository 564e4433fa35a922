namespace eval axtune::function {}

# PARSING

# Reads a function written in cell.tcl, such as 'X = S ? A1 : A0' or
# 'Z = TE_B ? z : !A'. Operators are ! & ^ | and ?:, in that order of
# binding, with parentheses. The literal z may stand only as one branch of
# the outermost ?:, which makes the output three-state. Returns a dict with
# output, expression (a tree), enable (the tree that turns the driver on, or
# "") and inputs (the names used, sorted).
proc axtune::function::parse {text} {
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $text -> output body]} {
        error "function: '$text' is not 'OUTPUT = EXPRESSION'"
    }
    set tokens [Tokens $body]
    set position 0
    set tree [Ternary $tokens position]
    if {$position != [llength $tokens]} {
        error "function: '$text' has '[lindex $tokens $position]' left over"
    }
    set enable ""
    if {[lindex $tree 0] eq "ite" && "z" in [list [lindex $tree 2] [lindex $tree 3]]} {
        lassign $tree - condition when_true when_false
        if {$when_true eq "z" && $when_false eq "z"} {
            error "function: '$text' is never driven"
        }
        if {$when_true eq "z"} {
            set enable [negate $condition]
            set tree $when_false
        } else {
            set enable $condition
            set tree $when_true
        }
    }
    foreach part [list $tree $enable] {
        if {[Has_z $part]} {
            error "function: '$text' has z inside an expression, not as a branch of the outermost ?:"
        }
    }
    set inputs [lsort -unique [concat [Names $tree] [Names $enable]]]
    if {$output in $inputs} {
        error "function: '$text' reads its own output"
    }
    return [dict create output $output expression $tree enable $enable inputs $inputs]
}

proc axtune::function::Tokens {text} {
    set tokens {}
    set rest $text
    while {[string length [set rest [string trimleft $rest]]]} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            lappend tokens $name
        } elseif {[string index $rest 0] in {! & ^ | ? : ( )}} {
            lappend tokens [string index $rest 0]
            set rest [string range $rest 1 end]
        } else {
            error "function: unexpected '[string index $rest 0]' in '$text'"
        }
    }
    return $tokens
}

proc axtune::function::Ternary {tokens positionName} {
    upvar 1 $positionName position
    set condition [Binary $tokens position 0]
    if {[lindex $tokens $position] ne "?"} {
        return $condition
    }
    incr position
    set when_true [Ternary $tokens position]
    if {[lindex $tokens $position] ne ":"} {
        error "function: '?' without ':'"
    }
    incr position
    set when_false [Ternary $tokens position]
    return [list ite $condition $when_true $when_false]
}

# Levels from loosest to tightest: | then ^ then &.
proc axtune::function::Binary {tokens positionName level} {
    upvar 1 $positionName position
    set operators {| ^ &}
    set names {or xor and}
    if {$level == 3} {
        return [Unary $tokens position]
    }
    set left [Binary $tokens position [expr {$level + 1}]]
    while {[lindex $tokens $position] eq [lindex $operators $level]} {
        incr position
        set right [Binary $tokens position [expr {$level + 1}]]
        set left [list [lindex $names $level] $left $right]
    }
    return $left
}

proc axtune::function::Unary {tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    switch -- $token {
        ! {
            return [list not [Unary $tokens position]]
        }
        ( {
            set inner [Ternary $tokens position]
            if {[lindex $tokens $position] ne ")"} {
                error "function: '(' without ')'"
            }
            incr position
            return $inner
        }
        "" {
            error "function: the expression ends early"
        }
        z {
            return z
        }
        default {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
                error "function: '$token' where a name was expected"
            }
            return [list var $token]
        }
    }
}

proc axtune::function::Has_z {tree} {
    if {$tree eq "z"} {
        return 1
    }
    switch -- [lindex $tree 0] {
        "" - var {
            return 0
        }
    }
    foreach part [lrange $tree 1 end] {
        if {[Has_z $part]} {
            return 1
        }
    }
    return 0
}

proc axtune::function::Names {tree} {
    switch -- [lindex $tree 0] {
        "" {
            return {}
        }
        var {
            return [list [lindex $tree 1]]
        }
    }
    set names {}
    foreach part [lrange $tree 1 end] {
        lappend names {*}[Names $part]
    }
    return $names
}

# EVALUATION

# Value of a tree for a vector, a dict from input name to 0 or 1.
proc axtune::function::value {tree vector} {
    switch -- [lindex $tree 0] {
        var {
            set name [lindex $tree 1]
            if {![dict exists $vector $name]} {
                error "function: the vector gives no value for $name"
            }
            return [expr {[dict get $vector $name] ? 1 : 0}]
        }
        not {
            return [expr {![value [lindex $tree 1] $vector]}]
        }
        and {
            return [expr {[value [lindex $tree 1] $vector] & [value [lindex $tree 2] $vector]}]
        }
        or {
            return [expr {[value [lindex $tree 1] $vector] | [value [lindex $tree 2] $vector]}]
        }
        xor {
            return [expr {[value [lindex $tree 1] $vector] ^ [value [lindex $tree 2] $vector]}]
        }
        ite {
            if {[value [lindex $tree 1] $vector]} {
                return [value [lindex $tree 2] $vector]
            }
            return [value [lindex $tree 3] $vector]
        }
    }
    error "function: cannot evaluate '$tree'"
}

# Output of a parsed function for a vector: 0, 1 or z.
proc axtune::function::output {function vector} {
    set enable [dict get $function enable]
    if {$enable ne "" && ![value $enable $vector]} {
        return z
    }
    return [value [dict get $function expression] $vector]
}

# Every vector over the names, first name most significant, all zeros first.
proc axtune::function::vectors {names} {
    set result {}
    set count [llength $names]
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector [dict create]
        set bit [expr {$count - 1}]
        foreach name $names {
            dict set vector $name [expr {($index >> $bit) & 1}]
            incr bit -1
        }
        lappend result $vector
    }
    return $result
}

# WRITING

# Liberty text of a tree, with ?: written as a sum of products.
proc axtune::function::liberty {tree} {
    switch -- [lindex $tree 0] {
        var {
            return [lindex $tree 1]
        }
        not {
            set inner [liberty [lindex $tree 1]]
            if {[lindex $tree 1 0] eq "var"} {
                return "!$inner"
            }
            return "!($inner)"
        }
        and {
            return "([liberty [lindex $tree 1]]&[liberty [lindex $tree 2]])"
        }
        or {
            return "([liberty [lindex $tree 1]]|[liberty [lindex $tree 2]])"
        }
        xor {
            return "([liberty [lindex $tree 1]]^[liberty [lindex $tree 2]])"
        }
        ite {
            set condition [liberty [lindex $tree 1]]
            return "(($condition&[liberty [lindex $tree 2]])|(!$condition&[liberty [lindex $tree 3]]))"
        }
    }
    error "function: cannot write '$tree'"
}

# The complement of a tree, without a double negation.
proc axtune::function::negate {tree} {
    if {[lindex $tree 0] eq "not"} {
        return [lindex $tree 1]
    }
    return [list not $tree]
}

# Verilog text of a tree.
proc axtune::function::verilog {tree} {
    switch -- [lindex $tree 0] {
        var {
            return [lindex $tree 1]
        }
        not {
            return "~[verilog_operand [lindex $tree 1]]"
        }
        and {
            return "([verilog [lindex $tree 1]] & [verilog [lindex $tree 2]])"
        }
        or {
            return "([verilog [lindex $tree 1]] | [verilog [lindex $tree 2]])"
        }
        xor {
            return "([verilog [lindex $tree 1]] ^ [verilog [lindex $tree 2]])"
        }
        ite {
            return "([verilog [lindex $tree 1]] ? [verilog [lindex $tree 2]] : [verilog [lindex $tree 3]])"
        }
    }
    error "function: cannot write '$tree'"
}

proc axtune::function::verilog_operand {tree} {
    if {[lindex $tree 0] eq "var"} {
        return [lindex $tree 1]
    }
    return "([verilog $tree])"
}

# Liberty condition that holds on exactly the given vectors over the names:
# one cube where the vectors form one, else a sum of minterms.
proc axtune::function::condition {names vectors} {
    if {![llength $vectors]} {
        error "function: a condition of no vectors"
    }
    set fixed {}
    foreach name $names {
        set values [lsort -unique [lmap vector $vectors {dict get $vector $name}]]
        if {[llength $values] == 1} {
            lappend fixed $name [lindex $values 0]
        }
    }
    set free [expr {[llength $names] - [llength $fixed] / 2}]
    if {(1 << $free) == [llength [lsort -unique $vectors]]} {
        return [Cube $fixed]
    }
    set terms {}
    foreach vector $vectors {
        set literals {}
        foreach name $names {
            lappend literals $name [dict get $vector $name]
        }
        lappend terms "([Cube $literals])"
    }
    return [join $terms |]
}

proc axtune::function::Cube {literals} {
    set parts {}
    foreach {name value} $literals {
        lappend parts [expr {$value ? $name : "!$name"}]
    }
    return [join $parts &]
}
