package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [info script]]
source [file join $here .. flow landing.tcl]

# The met1 of a via1 at the origin in nm, 320 by 260, and the met1 space of
# 140 nm.
set via {-160 -130 160 130}

# NOTCHES
# The case of bus2_16: a pad of the pin 135 nm left of the via's met1, and
# one that the via's met1 overlaps.
test landing-notch-left "a pad 135 nm left of the via's met1 is joined to it" -body {
    notch_fills $via {{-585 -115 -295 115} {-145 -115 145 115}} 140
} -result {{-295 -115 -160 115}}

test landing-notch-right "a pad 135 nm right of the via's met1 is joined to it" -body {
    notch_fills $via {{295 -115 585 115}} 140
} -result {{160 -115 295 115}}

test landing-notch-below "a pad 135 nm below the via's met1 is joined to it" -body {
    notch_fills $via {{-100 -400 100 -265}} 140
} -result {{-100 -265 100 -130}}

test landing-notch-above "a pad 135 nm above the via's met1 is joined to it" -body {
    notch_fills $via {{-100 265 100 400}} 140
} -result {{-100 130 100 265}}

test landing-space-exact "a pad exactly the met1 space away needs no fill" -body {
    notch_fills $via {{-590 -115 -300 115} {300 -115 590 115}} 140
} -result {}

test landing-space-over "a pad 5 nm more than the met1 space away needs no fill" -body {
    notch_fills $via {{-595 -115 -305 115}} 140
} -result {}

test landing-diagonal "a pad that faces the via's met1 along neither axis gets no fill" -body {
    notch_fills $via {{-400 200 -200 400}} 140
} -result {}

test landing-touching "a pad that touches the via's met1 gets no fill" -body {
    notch_fills $via {{-450 -115 -160 115}} 140
} -result {}

test landing-two-sides "pads on both sides are both joined, in the order given" -body {
    list [notch_fills $via {{295 -115 585 115} {-585 -115 -295 115}} 140] \
        [notch_fills $via {{-585 -115 -295 115} {295 -115 585 115}} 140]
} -result {{{160 -115 295 115} {-295 -115 -160 115}} {{-295 -115 -160 115} {160 -115 295 115}}}

# STRIPS
# A pin's met1 as OpenROAD gives it: a pad in three strips, its middle one
# part of a bar that runs under the via. The two fills of the notch are one
# across the bar, in either order of the strips.
set strips {{-585 80 -295 125} {-585 -60 600 80} {-585 -105 -295 -60}}

test landing-strips-joined "fills of one notch on two strips are joined across the bar" -body {
    list [notch_fills $via $strips 140] [notch_fills $via [lreverse $strips] 140]
} -result {{{-295 -105 -160 125}} {{-295 -105 -160 125}}}

test landing-strips-apart "fills of one notch stay apart where nothing of the pin lies between them" -body {
    notch_fills $via {{-585 80 -295 125} {-585 -105 -295 -60}} 140
} -result {{-295 80 -160 125} {-295 -105 -160 -60}}

# GARBLED BOXES
test landing-garbled "a box that is not four whole numbers fails" -body {
    notch_fills $via {{-585 -115 -295}} 140
} -returnCodes error -result {landing: box '-585 -115 -295' is not four whole numbers}

test landing-garbled-text "a box with a word in it fails" -body {
    notch_fills {-160 -130 160 top} {} 140
} -returnCodes error -result {landing: box '-160 -130 160 top' is not four whole numbers}

test landing-empty "a box whose corners are swapped fails" -body {
    notch_fills $via {{-295 -115 -585 115}} 140
} -returnCodes error -result {landing: box '-295 -115 -585 115' is empty}

cleanupTests
