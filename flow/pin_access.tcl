set_thread_count 1

set report {}

# Prints a line and keeps it for the report.
proc say {line} {
    lappend ::report $line
    puts $line
}

proc finish {status message} {
    if {$message ne ""} {
        say "pin access: $message"
    }
    say "PIN ACCESS $status"
    if {[info exists ::env(AXTUNE_PIN_ACCESS_RUN)] && [file isdirectory $::env(AXTUNE_PIN_ACCESS_RUN)]} {
        set channel [open [file join $::env(AXTUNE_PIN_ACCESS_RUN) report.txt] w]
        puts $channel [join $::report \n]
        close $channel
    }
    exit [expr {$status eq "PASS" ? 0 : 1}]
}

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        finish FAIL "$name is not set"
    }
    return $::env($name)
}

# Each row cell sits between two taps in a row of its own, with an empty bit
# between rows so that the rails of two rows never meet.
proc write_def {path cells tap tap_width bit dbu} {
    set rows {}
    set components {}
    set nets {}
    set die_width 0
    set index 0
    foreach cell $cells {
        lassign $cell name width pins
        set y [expr {2 * $index * $bit}]
        set sites [expr {$width / $tap_width + 2}]
        lappend rows [format "ROW row%d axtune_bit 0 %d N DO %d BY 1 STEP %d 0 ;" \
            $index $y $sites $tap_width]
        lappend components "- left$index $tap + FIXED ( 0 $y ) N ;"
        lappend components "- cell$index $name + FIXED ( $tap_width $y ) N ;"
        lappend components "- right$index $tap + FIXED ( [expr {$tap_width + $width}] $y ) N ;"
        foreach pin $pins {
            lappend nets "- ${name}_$pin ( cell$index $pin ) ;"
        }
        set die_width [expr {max($die_width, $width + 2 * $tap_width)}]
        incr index
    }
    set channel [open $path w]
    puts $channel "VERSION 5.8 ;"
    puts $channel "DIVIDERCHAR \"/\" ;"
    puts $channel "BUSBITCHARS \"\[\]\" ;"
    puts $channel "DESIGN pin_access ;"
    puts $channel "UNITS DISTANCE MICRONS $dbu ;"
    puts $channel "DIEAREA ( 0 0 ) ( $die_width [expr {(2 * $index - 1) * $bit}] ) ;"
    puts $channel [join $rows \n]
    puts $channel "COMPONENTS [llength $components] ;"
    puts $channel [join $components \n]
    puts $channel "END COMPONENTS"
    puts $channel "NETS [llength $nets] ;"
    puts $channel [join $nets \n]
    puts $channel "END NETS"
    puts $channel "END DESIGN"
    close $channel
}

proc signal_pins {master} {
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL"} {
            lappend pins [$mterm getName]
        }
    }
    return [lsort $pins]
}

# Runs the detailed router's pin access until it completes. A pin that it
# names as having no access point is counted as 0 and disconnected, so that
# the next round can count the others. Any other error ends the run.
proc access_points {block} {
    set counts [dict create]
    set named {}
    set rounds [llength [$block getITerms]]
    for {set round 0} {$round <= $rounds} {incr round} {
        set log ""
        if {![catch {tee -variable log {pin_access}} message]} {
            foreach access_point [$block getAccessPoints] {
                set mpin [$access_point getMPin]
                if {$mpin eq "NULL"} {
                    continue
                }
                set mterm [$mpin getMTerm]
                dict incr counts [list [[$mterm getMaster] getName] [$mterm getName]]
            }
            foreach key $named {
                dict set counts $key 0
            }
            return $counts
        }
        set found [regexp -all -inline {No access point for ([^/ ]+)/([^ ]+) \(([^)]+)\)} $log]
        if {$message ne "DRT-0073" || ![llength $found]} {
            finish FAIL "OpenROAD stopped in pin access: $message"
        }
        foreach {match instance pin master} $found {
            set cell [$block findInst $instance]
            if {$cell eq "NULL" || [set iterm [$cell findITerm $pin]] eq "NULL" || [$iterm getNet] eq "NULL"} {
                finish FAIL "OpenROAD named $instance/$pin again or a pin that does not exist"
            }
            $iterm disconnect
            lappend named [list $master $pin]
        }
    }
    finish FAIL "pin access did not complete in $rounds rounds"
}

proc orient {block orientation} {
    foreach instance [$block getInsts] {
        set origin [$instance getLocation]
        $instance setPlacementStatus PLACED
        $instance setOrient $orientation
        $instance setLocation {*}$origin
        $instance setPlacementStatus FIRM
    }
}

proc reconnect {block} {
    foreach instance [$block getInsts] {
        set master [[$instance getMaster] getName]
        foreach iterm [$instance getITerms] {
            set net [$block findNet ${master}_[[$iterm getMTerm] getName]]
            if {$net ne "NULL" && [$iterm getNet] eq "NULL"} {
                $iterm connect $net
            }
        }
    }
}

proc main {} {
    set technology [file join [setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set tracks [file join [setting FLOW_HOME] platforms sky130hd make_tracks.tcl]
    set run [setting AXTUNE_PIN_ACCESS_RUN]
    file mkdir $run
    set lefs [setting AXTUNE_PIN_ACCESS_LEF]
    foreach path [concat [list $technology $tracks] $lefs] {
        if {![file isfile $path]} {
            finish FAIL "$path does not exist"
        }
    }

    # READ LIBRARIES
    read_lef $technology
    foreach lef $lefs {
        read_lef $lef
    }
    set tap ""
    set cells {}
    foreach library [[ord::get_db] getLibs] {
        foreach master [$library getMasters] {
            switch -- [$master getType] {
                CORE_WELLTAP {
                    if {$tap ne ""} {
                        finish FAIL "two tap cells, [$tap getName] and [$master getName]"
                    }
                    set tap $master
                }
                CORE {
                    set pins [signal_pins $master]
                    if {![llength $pins]} {
                        finish FAIL "row cell [$master getName] has no signal pin"
                    }
                    lappend cells [list [$master getName] [$master getWidth] $pins]
                }
            }
        }
    }
    if {$tap eq ""} {
        finish FAIL "no tap cell (CLASS CORE WELLTAP) among the LEF files"
    }
    if {![llength $cells]} {
        finish FAIL "no row cell among the LEF files"
    }
    set cells [lsort -index 0 $cells]

    # PLACE ROWS
    set def [file join $run pin_access.def]
    write_def $def $cells [$tap getName] [$tap getWidth] [$tap getHeight] \
        [[ord::get_db_tech] getDbUnitsPerMicron]
    read_def $def
    source $tracks
    set_routing_layers -signal met1-met5
    set block [ord::get_db_block]

    # COUNT ACCESS POINTS
    set missing 0
    set total 0
    foreach orientation {R0 MX} {
        orient $block $orientation
        reconnect $block
        set counts [access_points $block]
        foreach cell $cells {
            lassign $cell name width pins
            foreach pin $pins {
                set count 0
                if {[dict exists $counts [list $name $pin]]} {
                    set count [dict get $counts [list $name $pin]]
                }
                say [format "%-24s %-3s %-6s %3d access points" $name $orientation $pin $count]
                incr total
                if {$count < 1} {
                    incr missing
                }
            }
        }
    }
    if {$missing} {
        finish FAIL "$missing of $total pins have no access point"
    }
    finish PASS "$total pins in R0 and MX, each with an access point"
}

if {[catch {main} message]} {
    finish FAIL "OpenROAD error: $message"
}
