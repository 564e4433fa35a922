namespace eval axtune::netlist {}

# Reads the subcircuit that xschem writes for one cell. Returns a dict with
# name, ports and devices; each device is one finger, a dict name model drain
# gate source body w l nf (um).
proc axtune::netlist::read {path} {
    if {![file exists $path]} {
        error "netlist: no file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # JOIN CONTINUATION LINES
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string match +* $line]} {
            set previous [lindex $lines end 1]
            if {![llength $lines] || $previous eq "" || [string match {\**} $previous]} {
                error "netlist: $path line $number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set name ""
    set ports {}
    set devices {}
    set ended 0
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$name ne ""} {
                    error "netlist: $path line $number: a second .subckt, one cell per netlist"
                }
                if {[llength $words] < 2} {
                    error "netlist: $path line $number: .subckt without a name"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
            }
            .ends {
                if {$name eq ""} {
                    error "netlist: $path line $number: .ends without .subckt"
                }
                set ended 1
            }
            .end {
            }
            x* {
                if {$name eq "" || $ended} {
                    error "netlist: $path line $number: device outside the subcircuit"
                }
                lappend devices [parse_device $path $number $words]
            }
            default {
                error "netlist: $path line $number: cannot read '$line'"
            }
        }
    }
    if {$name eq ""} {
        error "netlist: $path holds no .subckt"
    }
    if {!$ended} {
        error "netlist: $path: .subckt $name has no .ends"
    }
    return [dict create name $name ports $ports devices [fold $devices]]
}

proc axtune::netlist::parse_device {path number words} {
    set nodes {}
    set parameters [dict create]
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "netlist: $path line $number: '$word' after the parameters"
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] != 5} {
        error "netlist: $path line $number: [lindex $words 0] needs drain gate source body and a model, got '[join $nodes]'"
    }
    set model [lindex $nodes 4]
    set allowed [list [axtune::template::get pull_up_model] [axtune::template::get pull_down_model]]
    if {$model ni $allowed} {
        error "netlist: $path line $number: [lindex $words 0] is a $model, only [join $allowed { and }] are allowed"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "netlist: $path line $number: [lindex $words 0] has no [string toupper $key]"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "netlist: $path line $number: [lindex $words 0] has [string toupper $key]=$value"
        }
    }
    set nf 1
    if {[dict exists $parameters nf]} {
        set nf [dict get $parameters nf]
    }
    set multiplier 1
    if {[dict exists $parameters m]} {
        set multiplier [dict get $parameters m]
    }
    foreach {key value} [list nf $nf m $multiplier] {
        if {![string is integer -strict $value] || $value < 1} {
            error "netlist: $path line $number: [lindex $words 0] has $key=$value"
        }
    }
    if {$multiplier != 1} {
        error "netlist: $path line $number: [lindex $words 0] has m=$multiplier, give wide devices nf fingers instead"
    }
    set width [dict get $parameters w]
    set length [dict get $parameters l]
    # W is the total of all fingers, as in the kit's xschem symbols.
    set finger [expr {double($width) / $nf}]
    set finger_units [expr {$finger * [axtune::template::get magic_scale]}]
    if {$finger < [axtune::template::get width_min] - 1e-9} {
        if {$nf == 1} {
            error "netlist: $path line $number: [lindex $words 0] W=$width is under [axtune::template::get width_min]"
        }
        error "netlist: $path line $number: [lindex $words 0] W=$width in $nf fingers gives [format %.3f $finger], under [axtune::template::get width_min]"
    }
    if {abs($finger_units - round($finger_units)) > 1e-6} {
        set split [expr {$nf == 1 ? "" : " in $nf fingers"}]
        error "netlist: $path line $number: [lindex $words 0] W=$width$split is off the 5 nm grid"
    }
    if {$length < [axtune::template::get length_min] - 1e-9} {
        error "netlist: $path line $number: [lindex $words 0] L=$length is under [axtune::template::get length_min]"
    }
    lassign $nodes drain gate source body
    return [dict create name [lindex $words 0] model $model \
        drain $drain gate $gate source $source body $body \
        w [format %.3f $finger] l [format %.3f $length] nf $nf]
}

# Folds each device of nf fingers into nf devices NAME.1 to NAME.nf, so that
# every finger is one edge of the graph. Fingers keep the device's drain and
# source; the cover decides which of them shares a diffusion.
proc axtune::netlist::fold {devices} {
    set fingers {}
    foreach device $devices {
        set count [dict get $device nf]
        if {$count == 1} {
            lappend fingers $device
            continue
        }
        for {set index 1} {$index <= $count} {incr index} {
            lappend fingers [dict merge $device [dict create name [dict get $device name].$index nf 1]]
        }
    }
    return $fingers
}

# The pull-up and pull-down multigraphs: one edge {id gate a b} a device.
proc axtune::netlist::graphs {devices} {
    set up {}
    set down {}
    foreach device $devices {
        set edge [list [dict get $device name] [dict get $device gate] \
            [dict get $device drain] [dict get $device source]]
        if {[dict get $device model] eq [axtune::template::get pull_up_model]} {
            lappend up $edge
        } else {
            lappend down $edge
        }
    }
    return [list $up $down]
}

# Every net that the cell plan names must be a port, every port must be in
# the plan, bodies must be the well ports, and each logic input may drive
# gates only: an input on a source or drain draws current from its driver
# that no supply sum in the benches would see.
proc axtune::netlist::check {netlist plan} {
    set ports [dict get $netlist ports]
    set pins [dict get $plan pins]
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "netlist: port $port of [dict get $netlist name] is not in the cell plan"
        }
    }
    dict for {pin attributes} $pins {
        if {$pin ni $ports} {
            error "netlist: [dict get $netlist name] has no port $pin, which the cell plan names"
        }
    }
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        set body [dict get $device body]
        if {[dict get $device model] eq [axtune::template::get pull_up_model]} {
            set well VPB
        } else {
            set well VNB
        }
        if {$body ne $well} {
            error "netlist: $name has its body on $body, not $well"
        }
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {[dict exists $pins $net] && [dict get $pins $net direction] eq "input"} {
                error "netlist: input $net reaches the $terminal of $name; inputs may drive gates only"
            }
            if {$net in {VPB VNB}} {
                error "netlist: $name has its $terminal on the well port $net"
            }
        }
    }
}

# Reads cells/CELL/cell.tcl in a safe interpreter. The plan sets name, kind
# (logic, tap or fill), function, pins (pin -> direction and side), for logic
# cells groups and area_bound, the hd neighbour's width in whole tracks, and
# for fill cells tracks, their width.
proc axtune::netlist::read_plan {path} {
    if {![file exists $path]} {
        error "plan: no file $path"
    }
    set interpreter [interp create -safe]
    set channel [open $path r]
    set script [::read $channel]
    close $channel
    if {[catch {$interpreter eval $script} message]} {
        interp delete $interpreter
        error "plan: $path: $message"
    }
    set plan [dict create]
    foreach key {name kind function pins groups area_bound tracks delay_disagreement} {
        if {[$interpreter eval [list info exists $key]]} {
            dict set plan $key [$interpreter eval [list set $key]]
        }
    }
    interp delete $interpreter
    foreach key {name kind pins} {
        if {![dict exists $plan $key]} {
            error "plan: $path does not set $key"
        }
    }
    if {[dict get $plan kind] ni {logic tap fill}} {
        error "plan: $path: kind [dict get $plan kind] is not logic, tap or fill"
    }
    if {[catch {dict size [dict get $plan pins]}] || [llength [dict get $plan pins]] % 2} {
        error "plan: $path: pins is not a list of pins and their attributes"
    }
    dict for {pin attributes} [dict get $plan pins] {
        if {[catch {dict size $attributes}] || [llength $attributes] % 2} {
            error "plan: $path: pin $pin has attributes '$attributes', not key and value pairs"
        }
        foreach key {direction side} {
            if {![dict exists $attributes $key]} {
                error "plan: $path: pin $pin has no $key"
            }
        }
        if {[dict get $attributes direction] ni {input output inout power ground}} {
            error "plan: $path: pin $pin has direction [dict get $attributes direction]"
        }
        if {[dict get $attributes side] ni {left right top bottom both}} {
            error "plan: $path: pin $pin has side [dict get $attributes side]"
        }
    }
    if {[dict get $plan kind] eq "logic"} {
        foreach key {function groups area_bound} {
            if {![dict exists $plan $key]} {
                error "plan: $path does not set $key"
            }
        }
        if {![regexp {^[1-9][0-9]*$} [dict get $plan area_bound]]} {
            error "plan: $path: area_bound [dict get $plan area_bound] is not a whole number of tracks"
        }
    }
    if {[dict get $plan kind] eq "fill"} {
        if {![dict exists $plan tracks]} {
            error "plan: $path does not set tracks"
        }
        if {![regexp {^[1-9][0-9]*$} [dict get $plan tracks]]} {
            error "plan: $path: tracks [dict get $plan tracks] is not a positive whole number"
        }
    }
    return $plan
}
