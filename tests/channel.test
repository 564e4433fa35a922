package require tcltest
namespace import ::tcltest::*

set here [file dirname [info script]]
source [file join $here .. axtune template.tcl]
source [file join $here .. axtune channel.tcl]

proc case_pins {name} {
    set file [open [file join $::here cases channel $name.pins]]
    set pins [read $file]
    close $file
    return $pins
}

proc pin {net column side kind} {
    return [dict create net $net column $column side $side kind $kind]
}

proc route {pins tracks {options {}}} {
    return [axtune::channel::route $pins $tracks $options]
}

# Pins in another order, nets and pins within a net both reversed.
proc reversed {pins} {
    return [lreverse $pins]
}

# LEFT EDGE

test channel-plain-1 {plain case uses exactly the density in tracks} -body {
    set pins [case_pins plain]
    set result [route $pins 5]
    list [axtune::channel::density $pins] [dict get $result used] \
        [dict get $result tracks] [dict get $result spill] [dict get $result constraints]
} -result {3 3 {A 2 B 1 C 0 D 2 E 1 F 2 G 1} {} {}}

test channel-plain-2 {plain case with as many tracks as the density} -body {
    set result [route [case_pins plain] 3]
    list [dict get $result used] [dict get $result tracks] [dict get $result spill]
} -result {3 {A 2 B 1 C 0 D 2 E 1 F 2 G 1} {}}

test channel-plain-3 {plain case one track short spills the net left over} -body {
    set result [route [case_pins plain] 2]
    list [dict get $result used] [dict get $result tracks] [dict get $result spill]
} -result {2 {A 1 B 0 D 1 E 0 F 1 G 0} C}

test channel-plain-4 {plain case with pins in reverse order gives the same result} -body {
    set pins [reversed [case_pins plain]]
    list [axtune::channel::density $pins] [route $pins 5]
} -result [list 3 [route [case_pins plain] 5]]

test channel-plain-5 {net span from pins given in both orders} -body {
    set forward [route [list [pin A 0 top contact] [pin A 9 bottom contact] [pin B 11 top contact]] 2]
    set backward [route [list [pin B 11 top contact] [pin A 9 bottom contact] [pin A 0 top contact]] 2]
    list [dict get $forward tracks] [dict get $backward tracks]
} -result {{A 0 B 0} {A 0 B 0}}

# Trunk ends are pins, so with the template's reach the pins themselves
# would already constrain two trunks this close. reach_li 0 isolates rule 3.
test channel-plain-6 {trunks one half-track short of the gap need two tracks} -body {
    set pins [list [pin A 0 top contact] [pin A 9 bottom contact] [pin B 10 top contact]]
    list [dict get [route $pins 2 {reach_li 0 reach_landing 0}] tracks] \
        [dict get [route [reversed $pins] 2 {reach_li 0 reach_landing 0}] tracks]
} -result {{A 1 B 0} {A 1 B 0}}

test channel-plain-7 {a single-column net gets a track} -body {
    route [list [pin A 4 top contact]] 3
} -result {tracks {A 0} spill {} used 1 constraints {}}

test channel-plain-8 {equal left columns are taken in net name order} -body {
    set pins [list [pin Y 0 top point] [pin Y 10 bottom contact] \
        [pin X 0 top point] [pin X 6 top contact]]
    list [dict get [route $pins 3] tracks] [dict get [route [reversed $pins] 3] tracks]
} -result {{X 2 Y 0} {X 2 Y 0}}

test channel-plain-9 {equal left columns with the names the other way round} -body {
    set pins [list [pin X 0 top point] [pin X 10 bottom contact] \
        [pin Y 0 top point] [pin Y 6 top contact]]
    list [dict get [route $pins 3] tracks] [dict get [route [reversed $pins] 3] tracks]
} -result {{X 2 Y 0} {X 2 Y 0}}

test channel-plain-10 {supply pins get no trunk} -body {
    route [list [pin VPWR 0 top contact] [pin A 4 top contact] [pin VGND 8 bottom contact]] 2
} -result {tracks {A 0} spill {} used 1 constraints {}}

test channel-plain-11 {no pins} -body {
    route {} 4
} -result {tracks {} spill {} used 0 constraints {}}

# DENSITY

test channel-density-1 {greatest crossing count with unequal counts in both orders} -body {
    set pins [list [pin A 0 top contact] [pin A 4 top contact] \
        [pin B 2 bottom contact] [pin B 12 bottom contact] \
        [pin C 10 top contact] [pin C 14 top contact] \
        [pin D 11 bottom contact] [pin D 16 bottom contact]]
    list [axtune::channel::density $pins] [axtune::channel::density [reversed $pins]]
} -result {3 3}

test channel-density-2 {spans that touch at one column both cross it} -body {
    axtune::channel::density [list [pin A 0 top contact] [pin A 4 top contact] \
        [pin B 4 bottom contact] [pin B 8 bottom contact]]
} -result 2

# VERTICAL CONSTRAINTS

set forced [list [pin B 0 bottom contact] [pin B 6 bottom contact] \
    [pin A 6 top contact] [pin A 10 top contact]]

test channel-vertical-1 {a top contact over a bottom contact forces the order} -body {
    route $forced 4
} -result {tracks {B 0 A 2} spill {} used 3 constraints {{A B 2}}}

test channel-vertical-2 {the forced order does not depend on the pin order} -body {
    route [reversed $forced] 4
} -result {tracks {B 0 A 2} spill {} used 3 constraints {{A B 2}}}

test channel-vertical-3 {a weight-2 edge with two tracks sends the net of pull-up contacts to the spill track} -body {
    route $forced 2
} -result {tracks {B 0} spill A used 1 constraints {{A B 2}}}

test channel-vertical-3-bottom {the same edge with the pull-down contacts spilled cannot rise} -body {
    route [list [pin B 0 bottom contact] [pin B 6 bottom contact] [pin A 6 top contact] [pin A 10 top contact] \
        [pin A 14 bottom contact]] 2
} -returnCodes error -result {channel: spilled net B cannot rise to the spill track (column 6 meets a pin of net A at column 6)}

test channel-vertical-4 {neighbouring half-track still constrains} -body {
    dict get [route [list [pin B 0 bottom contact] [pin B 6 bottom contact] \
        [pin A 7 top contact] [pin A 10 top contact]] 4] constraints
} -result {{A B 2}}

test channel-vertical-5 {two half-tracks apart there is no edge} -body {
    route [list [pin B 0 bottom contact] [pin B 6 bottom contact] \
        [pin A 8 top contact] [pin A 10 top contact]] 4
} -result {tracks {B 0 A 0} spill {} used 1 constraints {}}

test channel-vertical-6 {top contact above a point} -body {
    dict get [route [list [pin A 4 top contact] [pin P 5 top point]] 3] constraints
} -result {{A P 2}}

test channel-vertical-7 {top contact above a point on its left} -body {
    route [list [pin P 4 bottom point] [pin A 5 top contact]] 3
} -result {tracks {P 0 A 2} spill {} used 3 constraints {{A P 2}}}

test channel-vertical-8 {point above a bottom contact} -body {
    route [list [pin A 4 bottom contact] [pin P 5 top point]] 3
} -result {tracks {A 0 P 2} spill {} used 3 constraints {{P A 2}}}

test channel-vertical-9 {gate pads are points for the li1 rule} -body {
    route [list [pin A 5 bottom contact] [pin G 4 both gate]] 3
} -result {tracks {G 2 A 0} spill {} used 3 constraints {{G A 2}}}

test channel-vertical-10 {two points keep the separation without an edge} -body {
    route [list [pin P 4 top point] [pin Q 5 bottom point]] 3
} -result {tracks {P 2 Q 0} spill {} used 3 constraints {}}

test channel-vertical-11 {weight follows the separation option} -body {
    route $forced 5 {separation 3}
} -result {tracks {B 0 A 3} spill {} used 4 constraints {{A B 3}}}

test channel-vertical-12 {pins of one net never conflict} -body {
    route [list [pin A 4 top contact] [pin A 5 top contact] [pin A 5 bottom contact]] 2
} -result {tracks {A 0} spill {} used 1 constraints {}}

test channel-vertical-13 {two top contacts on neighbouring half-tracks meet} -body {
    route [list [pin A 3 top contact] [pin B 4 top contact]] 4
} -returnCodes error -result {channel: li1 top of net A at column 3 and li1 top of net B at column 4 meet}

test channel-vertical-14 {two bottom contacts on one column meet} -body {
    route [list [pin B 4 bottom contact] [pin A 4 bottom contact]] 4
} -returnCodes error -result {channel: li1 bottom of net B at column 4 and li1 bottom of net A at column 4 meet}

test channel-vertical-15 {two top contacts two half-tracks apart do not meet} -body {
    route [list [pin A 3 top contact] [pin B 5 top contact]] 4
} -result {tracks {A 0 B 0} spill {} used 1 constraints {}}

test channel-vertical-pair-order {constraint pairs sort by the rank of the upper net, then of the lower} -body {
    set rank {A 0 B 1 C 2}
    lmap {first second} {{A C} {B A} {B A} {A C} {A B} {A C} {A C} {A B}} {
        axtune::channel::compare_pairs $rank $first $second
    }
} -result {-1 1 -1 1}

# PADS

test channel-pad-1 {neighbouring gate pads are staggered} -body {
    set pins [list [pin G 3 top gate] [pin H 5 bottom gate]]
    list [route $pins 3] [route [reversed $pins] 3]
} -result [lrepeat 2 {tracks {G 2 H 0} spill {} used 3 constraints {}}]

test channel-pad-2 {gate pads two gate columns apart share a track} -body {
    route [list [pin G 3 top gate] [pin H 7 bottom gate]] 3
} -result {tracks {G 0 H 0} spill {} used 1 constraints {}}

test channel-pad-3 {gate pads three half-tracks apart share a track} -body {
    route [list [pin G 3 top gate] [pin H 6 bottom gate]] 3
} -result {tracks {G 0 H 0} spill {} used 1 constraints {}}

test channel-pad-4 {neighbouring gate pads of one net} -body {
    route [list [pin G 3 top gate] [pin G 5 bottom gate]] 3
} -result {tracks {G 0} spill {} used 1 constraints {}}

test channel-pad-5 {a contact two half-tracks from a gate needs no stagger} -body {
    route [list [pin G 3 top gate] [pin H 5 bottom point] [pin H 9 top contact]] 3
} -result {tracks {G 0 H 0} spill {} used 1 constraints {}}

# CYCLES

test channel-cycle-1 {two-net cycle names both nets} -body {
    route [list [pin A 0 top contact] [pin B 0 bottom contact] \
        [pin B 8 top contact] [pin A 8 bottom contact]] 6
} -returnCodes error -result {channel: vertical constraint cycle A above B above A}

test channel-cycle-2 {three-net cycle names the nets in order} -body {
    route [case_pins cycle] 6
} -returnCodes error -result {channel: vertical constraint cycle A above B above C above A}

test channel-cycle-3 {three-net cycle with pins in reverse order} -body {
    route [reversed [case_pins cycle]] 6
} -returnCodes error -result {channel: vertical constraint cycle A above B above C above A}

# SPILL

test channel-spill-1 {two spills with spans the gap apart share the spill track} -body {
    set pins [case_pins spill_disjoint]
    list [route $pins 1] [route [reversed $pins] 1]
} -result [lrepeat 2 {tracks {A 0} spill {B D} used 1 constraints {}}]

test channel-spill-2 {two overlapping spills are refused} -body {
    route [case_pins spill_overlap] 1
} -returnCodes error -result {channel: spilled nets B, D need a second spill track (D clashes with B)}

test channel-spill-3 {two overlapping spills with pins in reverse order} -body {
    route [reversed [case_pins spill_overlap]] 1
} -returnCodes error -result {channel: spilled nets B, D need a second spill track (D clashes with B)}

test channel-spill-4 {a pull-down contact one half-track from another net cannot rise, a pull-up contact can} -body {
    route [case_pins spill_gap_short] 1
} -returnCodes error -result {channel: spilled net B cannot rise to the spill track (column 6 meets a pin of net D at column 7)}

test channel-spill-5 {enough tracks leave the spill track empty} -body {
    route [case_pins spill_overlap] 3
} -result {tracks {A 2 B 1 D 0} spill {} used 3 constraints {}}

test channel-spill-6 {no channel tracks spill every net} -body {
    route [list [pin A 0 top contact] [pin A 4 bottom contact] [pin B 6 top contact]] 0
} -result {tracks {} spill {A B} used 0 constraints {}}

test channel-spill-7 {a spill blocked by top-row li1 on a neighbouring half-track} -body {
    route [case_pins spill_disjoint] 1 {spill_blocked {{3 VPWR}}}
} -returnCodes error -result {channel: spilled net B cannot rise to the spill track (column 2 meets top-row li1 of net VPWR at column 3)}

test channel-spill-8 {top-row li1 two half-tracks away does not block} -body {
    dict get [route [case_pins spill_disjoint] 1 {spill_blocked {{4 VPWR} {10 X}}}] spill
} -result {B D}

test channel-spill-9 {top-row li1 of the spilled net itself does not block} -body {
    dict get [route [case_pins spill_disjoint] 1 {spill_blocked {{2 B} {12 D}}}] spill
} -result {B D}

test channel-spill-10 {a supply pin beside a spill column blocks it} -body {
    route [concat [case_pins spill_disjoint] [list [pin VPWR 7 top contact]]] 1
} -returnCodes error -result {channel: spilled net B cannot rise to the spill track (column 6 meets a pin of net VPWR at column 7), spilled net D cannot rise to the spill track (column 8 meets a pin of net VPWR at column 7)}

# GARBLED INPUT

test channel-input-1 {missing key} -body {
    route [list {net A column 3 side top}] 2
} -returnCodes error -result {channel: pin 1 'net A column 3 side top' has no kind}

test channel-input-2 {unknown side} -body {
    route [list [pin A 3 top contact] [pin B 6 left contact]] 2
} -returnCodes error -result {channel: pin 2 of net B has side 'left' (expected top, bottom or both)}

test channel-input-3 {unknown kind} -body {
    route [list [pin A 3 top via]] 2
} -returnCodes error -result {channel: pin 1 of net A has kind 'via' (expected contact, gate or point)}

test channel-input-4 {non-integer column} -body {
    route [list [pin A 3.5 top contact]] 2
} -returnCodes error -result {channel: pin 1 of net A has column '3.5', which is not an integer}

test channel-input-5 {negative track count} -body {
    route [list [pin A 3 top contact]] -1
} -returnCodes error -result {channel: track count '-1' is not a non-negative integer}

test channel-input-6 {non-integer track count} -body {
    route [list [pin A 3 top contact]] two
} -returnCodes error -result {channel: track count 'two' is not a non-negative integer}

test channel-input-7 {a contact on both sides} -body {
    route [list [pin A 3 both contact]] 2
} -returnCodes error -result {channel: pin 1 of net A is a contact on side both (a contact is top or bottom)}

test channel-input-8 {pin that is not a dict} -body {
    route [list {net A column}] 2
} -returnCodes error -result {channel: pin 1 'net A column' is not a dict}

test channel-input-9 {unknown option} -body {
    route [list [pin A 3 top contact]] 2 {spill_track 1}
} -returnCodes error -result {channel: unknown option 'spill_track' (known: spill_blocked, track_blocked, supplies, reach_li, reach_landing, reach_pad, reach_line, separation, track_gap)}

test channel-input-10 {garbled spill_blocked entry} -body {
    route [list [pin A 3 top contact]] 2 {spill_blocked {{x VPWR}}}
} -returnCodes error -result {channel: spill_blocked entry 'x VPWR' is not a {column net} pair}

test channel-input-11 {garbled option value} -body {
    route [list [pin A 3 top contact]] 2 {separation 0}
} -returnCodes error -result {channel: option separation must be an integer of at least 1, not '0'}

test channel-input-12 {garbled pins for density} -body {
    axtune::channel::density [list [pin A x top contact]]
} -returnCodes error -result {channel: pin 1 of net A has column 'x', which is not an integer}

test channel-input-13 {pins that are not a list} -body {
    route "\{net A" 2
} -returnCodes error -result {channel: the pins are not a Tcl list}

# SETTINGS

# REAL POSITIONS
# Database units of 5 nm, with the reaches that the arrangement step passes
# for gates of L = 0.15 um.

set units {reach_li 67 reach_pad 95 reach_line 83 separation 2 track_gap 86}

test channel-units-pad-beside-line "a pad 50 beside a line across the channel meets it" -body {
    route [list [pin A 0 both gate] [pin B 50 top gate]] 6 $units
} -returnCodes error -result {channel: poly line both of net A at column 0 and poly pad of net B at column 50 meet}

test channel-units-line-reach "a pad 84 beside a line across the channel is clear of it" -body {
    set result [route [list [pin A 0 both gate] [pin B 84 top gate]] 6 $units]
    dict get $result constraints
} -result {}

test channel-units-line-reach-under "a pad 83 beside a line across the channel meets it" -body {
    catch {route [list [pin A 0 both gate] [pin B 83 top gate]] 6 $units} message
    set message
} -result {channel: poly line both of net A at column 0 and poly pad of net B at column 83 meet}

# A's line comes down to its pad and B's rises to its own, so each pad
# clears the other's line only with A above B.
test channel-units-lines-order "a top gate 72 left of a bottom gate sits above it" -body {
    dict get [route [list [pin A 0 top gate] [pin B 72 bottom gate]] 6 $units] constraints
} -result {{A B 2}}

test channel-units-lines-order-reversed "the same pair given the other way round" -body {
    dict get [route [list [pin B 72 bottom gate] [pin A 0 top gate]] 6 $units] constraints
} -result {{A B 2}}

test channel-units-cut "two gates of one column sit with the pull-up net above" -body {
    set result [route [list [pin A 100 top gate] [pin B 100 bottom gate]] 6 $units]
    list [dict get $result constraints] [dict get $result tracks]
} -result {{{A B 2}} {A 2 B 0}}

test channel-units-same-row-lines "two top gates 72 apart cannot both reach their pads" -body {
    catch {route [list [pin A 0 top gate] [pin B 72 top gate]] 6 $units} message details
    list $message [dict get $details -errorcode]
} -result {{channel: vertical constraint cycle A above B above A} {AXTUNE CHANNEL CYCLE {{0 1 line} {0 1 line}}}}

test channel-units-causes-index "causes count pins in the list given, supplies among them" -body {
    catch {route [list [pin VPWR 0 top contact] [pin A 100 both gate] [pin B 150 top gate]] 6 $units} message details
    dict get $details -errorcode
} -result {AXTUNE CHANNEL MEET {{1 2 line}}}

test channel-units-li1-pitch "li1 shapes 68 apart are clear and 67 apart are ordered" -body {
    list [dict get [route [list [pin A 0 top contact] [pin B 68 both point]] 6 $units] constraints] \
        [dict get [route [list [pin A 0 top contact] [pin B 67 both point]] 6 $units] constraints]
} -result {{} {{A B 2}}}

test channel-units-pin-reach "a pin's own reach_line that is not a whole number is refused" -body {
    route [list [dict create net A column 0 side both kind gate reach_line 8.5]] 6 $units
} -returnCodes error -result {channel: pin 1 of net A has reach_line '8.5', which is not a whole number of at least 0}

test channel-settings-1 {defaults suit a grid of 0.23 um columns} -body {
    set settings [axtune::channel::Settings {}]
    lmap key {reach_li reach_landing reach_pad reach_line separation track_gap} {
        dict get $settings $key
    }
} -result {1 1 2 1 2 2}

# SPILL FIRST

# A and B each take the whole channel and C sits below B, so the plain
# assignment leaves B and C over. B has only pull-up contacts, so it goes to
# the spill track first and C takes the track below A.
set crowded [list [pin A 0 top contact] [pin A 30 bottom contact] \
    [pin B 2 top contact] [pin B 20 top contact] [pin C 3 bottom contact] [pin C 25 bottom contact]]

test channel-spill-first-1 "a net of pull-up contacts goes to the spill track and frees the net below it" -body {
    route $crowded 2
} -result {tracks {A 1 C 0} spill B used 2 constraints {{B C 2}}}

test channel-spill-first-2 "the same pins in reverse order" -body {
    route [reversed $crowded] 2
} -result {tracks {A 1 C 0} spill B used 2 constraints {{B C 2}}}

test channel-spill-first-3 "a net with a pull-down contact is not sent to the spill track first" -body {
    catch {route [concat $crowded [list [pin B 28 bottom contact]]] 2} message
    set message
} -result {channel: spilled net C cannot rise to the spill track (column 3 meets a pin of net B at column 2)}

test channel-subsets "subsets come smallest first, in the order given" -body {
    list [axtune::channel::Subsets {A B C} 1] [axtune::channel::Subsets {A B C} 2] [axtune::channel::Subsets {A B} 0]
} -result {{A B C} {{A B} {A C} {B C}} {{}}}

test channel-chain "an overflow names the pin pairs of its longest constraint chain" -body {
    catch {route [list [pin A 0 top contact] [pin A 10 top contact] [pin B 1 bottom contact] [pin B 5 top gate] \
        [pin C 6 bottom contact] [pin C 12 bottom contact]] 2} message details
    list $message [dict get $details -errorcode]
} -result {{channel: spilled net B cannot rise to the spill track (column 1 meets a pin of net A at column 0, column 5 meets a pin of net C at column 6), spilled net C cannot rise to the spill track (column 6 meets a pin of net B at column 5)} {AXTUNE CHANNEL SPILL {{0 2 li1} {3 4 li1}}}}

test channel-longest-chain "the longest chain of a routing that places every net" -body {
    axtune::channel::longest_chain [list [pin A 0 top contact] [pin A 10 top contact] [pin B 1 bottom contact] \
        [pin B 5 top gate] [pin C 6 bottom contact] [pin C 12 bottom contact]]
} -result {{0 2 li1} {3 4 li1}}

# LANDINGS

test channel-landing-reach "landings 75 apart keep two tracks apart and 76 apart do not" -body {
    set options {reach_li 67 reach_landing 75 separation 2 track_gap 86}
    set near [route [list [pin A 0 both point] [pin A 200 both point] [pin B 75 both point] [pin B 300 both point]] 3 $options]
    set far [route [list [pin A 0 both point] [pin A 200 both point] [pin B 76 both point] [pin B 300 both point]] 3 $options]
    list [dict get $near tracks] [dict get $far tracks]
} -result {{A 2 B 0} {A 1 B 0}}

test channel-landing-inside-li1 "within the li1 reach the li1 order stands" -body {
    dict get [route [list [pin A 0 top contact] [pin B 67 both point]] 6 {reach_li 67 reach_landing 75}] constraints
} -result {{A B 2}}

# BLOCKED STRETCHES

# A and B share a track and C lies under both. Track 2 is blocked over
# columns 9 to 12, so B, which spans 8 to 14, goes below C, which the left
# edge places first.
set apart_pins [list [pin A 0 top contact] [pin A 6 top contact] [pin B 8 top contact] [pin B 14 top contact] \
    [pin C 2 bottom contact] [pin C 12 bottom contact]]

test channel-blocked-1 "a net whose span meets a blocked stretch takes a lower track" -body {
    dict get [route $apart_pins 3 {track_blocked {{2 9 12}}}] tracks
} -result {A 2 C 1 B 0}

test channel-blocked-2 "the same pins without the stretch" -body {
    dict get [route $apart_pins 3] tracks
} -result {A 1 C 0 B 1}

test channel-blocked-edge "a stretch that ends one column before the span leaves the track free" -body {
    list [dict get [route [list [pin A 0 top contact] [pin A 6 top contact]] 2 {track_blocked {{1 7 9}}}] tracks] \
        [dict get [route [list [pin A 0 top contact] [pin A 6 top contact]] 2 {track_blocked {{1 6 9} {0 6 9}}}] tracks]
} -result {{A 0} {}}

test channel-blocked-shift "the free tracks below are not taken where a stretch blocks them" -body {
    list [dict get [route [list [pin A 0 top contact] [pin A 6 top contact]] 3 {track_blocked {{0 2 3} {1 2 3}}}] tracks] \
        [dict get [route [list [pin A 0 top contact] [pin A 6 top contact]] 3 {track_blocked {{0 2 3}}}] tracks]
} -result {{A 2} {A 1}}

test channel-input-13 "a garbled track_blocked entry" -body {
    route [list [pin A 3 top contact]] 2 {track_blocked {{1 9 2}}}
} -returnCodes error -result {channel: track_blocked entry '1 9 2' is not a {track from to} entry}

test channel-input-14 "a track_blocked entry whose track alone is garbled" -body {
    route [list [pin A 3 top contact]] 2 {track_blocked {{x 2 9}}}
} -returnCodes error -result {channel: track_blocked entry 'x 2 9' is not a {track from to} entry}

test channel-longest-chain-cycle "pins with a cycle give the pairs of the cycle" -body {
    axtune::channel::longest_chain [case_pins cycle]
} -result {{0 1 li1} {2 3 li1} {4 5 li1}}

cleanupTests
