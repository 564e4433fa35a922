namespace eval axtune::template {
    variable rule [dict create]

    # SLICE TEMPLATE
    dict set rule bit_pitch          4.08   ;# cell height, 12 met1 tracks
    dict set rule met1_pitch         0.34   ;# horizontal met1 track pitch
    dict set rule met1_offset        0.17   ;# first met1 track above VGND
    dict set rule width_grid         0.46   ;# met2 track pitch; cell widths are whole tracks
    dict set rule bus_offset         0.23   ;# met2 bus tracks at x = 0.23 + 0.46 k
    dict set rule rail_width         0.48   ;# VGND and VPWR met1, centred on y = 0 and y = 4.08
    dict set rule well_edge          2.04   ;# n-well, PSDM and HVTP hints above, NSDM hint below
    dict set rule well_top           4.27   ;# n-well top, past the VPWR rail as the flipped row shares it
    dict set rule site_name          axtune_bit
    dict set rule site_width         0.46
    dict set rule met3_pitch         0.68   ;# horizontal met3 track pitch, six tracks a bit
    dict set rule met3_offset        0.34   ;# first met3 track above the bit's VGND rail
    dict set rule tap_reach          15.0   ;# farthest a cell point may lie from a tap, the kit's tap distance
    dict set rule pin_length         0.80   ;# a slice port's met3 pin along x, for the 0.24 um2 met3 area
    dict set rule pin_width          0.30   ;# and across
    dict set rule met2_width         0.14   ;# a slice trunk's met2 pin

    # DEVICES
    dict set rule pull_up_model      sky130_fd_pr__pfet_01v8_hvt
    dict set rule pull_down_model    sky130_fd_pr__nfet_01v8
    dict set rule width_min          0.42   ;# no standard-cell area marker is drawn
    dict set rule length_min         0.15
    dict set rule width_max          2.00   ;# um, the largest W of a sizing group
    dict set rule length_ladder      {0.15 0.16 0.17 0.18 0.20 0.25 0.36 0.60} ;# um, the sizing loop's L values, clear of the pfet bin defect

    # ROWS
    dict set rule ndiff_bottom       0.235  ;# pull-down diffusion starts here
    dict set rule pdiff_top          3.845  ;# pull-up diffusion ends here

    # KIT RULES (sky130A, as in the Magic ruleset)
    dict set rule contact_size       0.17   ;# licon and mcon
    dict set rule contact_space      0.17   ;# licon to licon
    dict set rule mcon_space         0.19   ;# mcon to mcon
    dict set rule contact_pitch      0.34   ;# licons along a diffusion strap
    dict set rule diff_enclose_end   0.04   ;# diffusion past licon, along the row
    dict set rule diff_enclose_side  0.06   ;# diffusion past licon, across the row
    dict set rule gate_to_contact    0.055  ;# gate edge to diffusion licon
    dict set rule diff_extension     0.25   ;# diffusion past the gate edge
    dict set rule diff_space         0.27   ;# diffusion to diffusion
    dict set rule diff_step_gap      0.075  ;# wider diffusion to a narrower gate's poly
    dict set rule poly_width         0.15
    dict set rule poly_space         0.21
    dict set rule poly_extension     0.13   ;# gate poly past diffusion
    dict set rule poly_enclose       0.05   ;# poly past polycont
    dict set rule poly_enclose_end   0.08   ;# poly past polycont on one pair of sides
    dict set rule polycont_to_diff   0.19   ;# polycont edge to diffusion
    dict set rule li_width           0.17
    dict set rule li_space           0.17
    dict set rule li_enclose_end     0.08   ;# li1 past licon on one pair of sides
    dict set rule met1_width         0.14
    dict set rule met1_space         0.14
    dict set rule met1_enclose       0.03   ;# met1 past mcon
    dict set rule met1_enclose_end   0.06   ;# met1 past mcon on one pair of sides
    dict set rule well_enclose_pdiff 0.18
    dict set rule well_space_ndiff   0.34
    dict set rule tap_length         0.50   ;# tap diffusion height, for the 0.0701 um2 tap area
    dict set rule implant_space      0.38   ;# nsdm and psdm spacing, keeps tap hints off the well edge
    dict set rule implant_growth     0.125  ;# Magic grows nsdm and psdm this far around diffusion
    dict set rule implant_strip      0.19   ;# each cell has its rail's implant this far either side of the rail
    dict set rule li_rail_width      0.17   ;# li1 rail under each met1 rail

    # CHANNEL
    dict set rule channel_separation 2      ;# tracks between two shapes of different nets that are too close in x
    dict set rule pad_clearance_n    0.275  ;# pull-down diffusion edge to a poly pad's centre
    dict set rule pad_clearance_p    0.32   ;# pull-up diffusion edge to a poly pad's centre (licon.9 with psdm.5a)
    dict set rule spill_track        10     ;# met1 track index of the over-cell spill track

    # CHARACTERISATION
    dict set rule gmin               1e-15  ;# leakage needs gmin at 1e-15 or less
    # Our leakage currents are 0.1 to 10 pA, and at ngspice's default abstol of
    # 1 pA a deck read the kit's einvp_1 1.9 times low through its hold switch.
    # Every bench of ours and signoff's [spice] options solve to 1e-15 A. At
    # 1e-18 A the enable transients fail, so the tolerance goes no tighter.
    dict set rule abstol             1e-15  ;# A, absolute current tolerance of every analysis
    dict set rule transitions        {0.01 0.04 0.15 0.5 1.5} ;# ns, 20 % to 80 %, first table index
    dict set rule loads              {0.0005 0.002 0.006 0.018 0.05} ;# pF at drive 1, second table index
    dict set rule nominal_load       0.01   ;# pF at drive 1, for arcs timed at one load
    dict set rule measure_transition_ps 100 ;# input ramp of the measurement, 20 % to 80 %
    dict set rule slew_low           0.2    ;# transition thresholds, share of the swing
    dict set rule slew_high          0.8
    dict set rule edge_start_ns      0.1    ;# input edge starts here
    dict set rule release_ns         0.05   ;# an enable arc's output is let go here, at the opposite rail
    dict set rule transient_steps    1000   ;# a transient's largest step is its length over this, 1 ps at least
    dict set rule settle_ns          1.0    ;# time after the ramp before the output must settle
    dict set rule settle_per_farad   1e5    ;# s/F more settling time for the load
    dict set rule settle_tries       4      ;# doublings of the settling time before a point fails
    dict set rule disable_resistance 100e3  ;# ohm to the opposite rail in a disable arc
    dict set rule disable_share      0.1    ;# share of the swing that ends a disable arc
    dict set rule disable_time_constants 3  ;# RC of the pull resistor and load simulated after the ramp
    dict set rule capacitance_transition 100e-12 ;# s, input ramp for pin capacitance
    dict set rule extra_points       2      ;# index points added on each axis where a table bends
    dict set rule bend_share         0.02   ;# a midpoint off the straight line by more than this goes in
    dict set rule bend_seconds       1e-12  ;# and by more than this

    # MAGIC
    dict set rule magic_scale        200    ;# database units per um (magscale 1 2)
    dict set rule timestamp          1767225600 ;# fixed, so rebuilt layouts are identical
}

proc axtune::template::get {name} {
    variable rule
    if {![dict exists $rule $name]} {
        error "template: no value named '$name'"
    }
    return [dict get $rule $name]
}

# A length in um as whole database units.
proc axtune::template::units {um} {
    return [expr {round($um * [get magic_scale])}]
}

# A named rule as whole database units.
proc axtune::template::u {name} {
    return [units [get $name]]
}

proc axtune::template::supplies {} {
    return {VPWR VGND}
}
