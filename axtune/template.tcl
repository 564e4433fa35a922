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

    # DEVICES
    dict set rule pull_up_model      sky130_fd_pr__pfet_01v8_hvt
    dict set rule pull_down_model    sky130_fd_pr__nfet_01v8
    dict set rule width_min          0.42   ;# no standard-cell area marker is drawn
    dict set rule length_min         0.15
    dict set rule length_ladder      {0.15 0.16 0.17 0.18 0.20 0.25 0.35 0.50}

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
    dict set rule li_rail_width      0.17   ;# li1 rail under each met1 rail

    # CHANNEL
    dict set rule channel_separation 2      ;# tracks between two shapes of different nets that are too close in x
    dict set rule pad_clearance_n    0.275  ;# pull-down diffusion edge to a poly pad's centre
    dict set rule pad_clearance_p    0.32   ;# pull-up diffusion edge to a poly pad's centre (licon.9 with psdm.5a)
    dict set rule spill_track        10     ;# met1 track index of the over-cell spill track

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
