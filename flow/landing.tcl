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
    return [merge_fills $fills $boxes]
}

# A pin's met1 comes as strips, so one notch can give a fill per strip. Two
# fills across the same gap are one where a box of the pin covers the span
# between them, since OpenROAD refuses a special box whose sides are both
# an odd number of database units.
proc merge_fills {fills boxes} {
    set merged 1
    while {$merged} {
        set merged 0
        set count [llength $fills]
        for {set i 0} {$i < $count && !$merged} {incr i} {
            for {set j 0} {$j < $count && !$merged} {incr j} {
                if {$i == $j} {
                    continue
                }
                lassign [lindex $fills $i] ax0 ay0 ax1 ay1
                lassign [lindex $fills $j] bx0 by0 bx1 by1
                set joined ""
                if {$ax0 == $bx0 && $ax1 == $bx1 && $ay1 <= $by0} {
                    foreach box $boxes {
                        lassign $box x0 y0 x1 y1
                        if {$x0 <= $ax0 && $ax1 <= $x1 && $y0 <= $ay1 && $by0 <= $y1} {
                            set joined [list $ax0 $ay0 $ax1 $by1]
                        }
                    }
                } elseif {$ay0 == $by0 && $ay1 == $by1 && $ax1 <= $bx0} {
                    foreach box $boxes {
                        lassign $box x0 y0 x1 y1
                        if {$y0 <= $ay0 && $ay1 <= $y1 && $x0 <= $ax1 && $bx0 <= $x1} {
                            set joined [list $ax0 $ay0 $bx1 $ay1]
                        }
                    }
                }
                if {$joined ne ""} {
                    set fills [lreplace $fills [expr {max($i, $j)}] [expr {max($i, $j)}]]
                    set fills [lreplace $fills [expr {min($i, $j)}] [expr {min($i, $j)}] $joined]
                    set merged 1
                }
            }
        }
    }
    return $fills
}
