# The met1 of a via1 is wider than a cell's mcon pad, so it can come closer
# than the met1 space to another pad of the same pin, where it leaves a notch
# that Magic and KLayout flag. Each such gap is filled with met1 of the pin.
# Boxes are {x0 y0 x1 y1} in database units. A gap counts where the two
# boxes face each other across it, along x or along y.
proc notch_fills {via boxes space} {
    foreach box [concat [list $via] $boxes] {
        if {[llength $box] != 4 || [llength [lsearch -all -inline -not -regexp $box {^-?[0-9]+$}]]} {
            error "landing: box '$box' is not four whole numbers"
        }
        lassign $box x0 y0 x1 y1
        if {$x0 >= $x1 || $y0 >= $y1} {
            error "landing: box '$box' is empty"
        }
    }
    lassign $via vx0 vy0 vx1 vy1
    set fills {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set low [expr {max($vy0, $y0)}]
        set high [expr {min($vy1, $y1)}]
        if {$low < $high} {
            if {$x1 < $vx0 && $vx0 - $x1 < $space} {
                lappend fills [list $x1 $low $vx0 $high]
            } elseif {$vx1 < $x0 && $x0 - $vx1 < $space} {
                lappend fills [list $vx1 $low $x0 $high]
            }
        }
        set left [expr {max($vx0, $x0)}]
        set right [expr {min($vx1, $x1)}]
        if {$left < $right} {
            if {$y1 < $vy0 && $vy0 - $y1 < $space} {
                lappend fills [list $left $y1 $right $vy0]
            } elseif {$vy1 < $y0 && $y0 - $vy1 < $space} {
                lappend fills [list $left $vy1 $right $y0]
            }
        }
    }
    return $fills
}
