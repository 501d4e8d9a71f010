# SKY130 layout rules

# Each value is in um, or a plain count, and carries the rule that sets it,
# from the kit's Magic tech file (sky130A.tech) or the SKY130 design rule
# manual. Where a generator draws more than the minimum, it says so where the
# value is used. A project limit names its own reason.
namespace eval olitrip {
    variable rules [dict create]

    foreach {key value rule} {
        grid                 0.005  {manufacturing grid}

        diff_width           0.15   difftap.1
        diff_width_mv        0.29   difftap.14
        diff_spacing         0.27   difftap.3
        diff_spacing_mv      0.30   difftap.15a
        ndiff_to_ptap_mv     0.37   difftap.15b
        tap_to_nwell         0.13   difftap.11
        ndiff_to_nwell       0.34   difftap.9
        nwell_over_pdiff     0.18   difftap.8
        nwell_over_pdiff_mv  0.33   difftap.17
        nwell_over_ntap      0.18   difftap.10
        nwell_over_ntap_mv   0.33   difftap.19
        nwell_width          0.84   nwell.1
        ndiff_to_nwell_mv    0.43   difftap.18
        ndiff_to_ndiff_bar   1.07   {hvntm.2 + 2 * hvntm.3, between MV n-diffusions with a p+ bar between them, since Magic cuts the bar out of their joined tip implant}
        ntap_to_ptap_mv      0.76   {difftap.20 + difftap.19, from MV diffusion in an n-well to a p+ tap in Magic's deck}

        poly_width           0.15   poly.1a
        poly_spacing         0.21   poly.2
        poly_to_diff         0.075  poly.4
        poly_to_tap          0.055  poly.5
        diff_over_gate       0.25   poly.7
        poly_over_gate       0.13   poly.8
        gate_length_mv       0.50   poly.13

        licon_size           0.17   licon.1
        licon_spacing        0.17   licon.2
        diff_over_licon      0.06   licon.5c
        tap_over_licon       0.12   licon.7
        poly_over_licon      0.05   licon.8
        poly_over_licon_end  0.08   licon.8a
        licon_to_gate        0.055  licon.11
        polycont_to_diff     0.19   licon.14
        polycont_to_pdiff    0.235  {licon.9 + psd.5a}

        li_width             0.17   li.1
        li_spacing           0.17   li.3
        li_over_licon_end    0.08   li.5

        mcon_size            0.17   ct.1
        mcon_spacing         0.19   ct.2
        m1_over_mcon         0.03   ct.4
        m1_over_mcon_end     0.06   m1.5

        m1_width             0.14   m1.1
        m1_spacing           0.14   m1.2
        m1_area              0.083  m1.6
        m1_hole_area         0.14   m1.7

        via1_size            0.15   via.1a
        via1_pad             0.26   {via.1a + 2 * via.4a}
        via1_spacing         0.17   via.2
        m1_over_via1_end     0.03   {via.5a - via.4a}
        m2_over_via1_end     0.03   {m2.5 - m2.4}

        m2_width             0.14   m2.1
        m2_spacing           0.14   m2.2
        m2_area              0.0676 m2.6

        mim_size_min         2.0    {wmin and lmin of the kit's cap_mim_m3_1 device in sky130A.tcl, above capm.1}
        mim_size_max         30.0   {wmax and lmax of the kit's cap_mim_m3_1 device in sky130A.tcl}
        m3_over_mim          0.14   capm.3
        mim_over_mimcc       0.08   {capm.4 - via3.4}
        mim_to_m3            1.34   capm.11

        ring_to_device       0.40   {difftap.15b from a p+ ring to an NMOS diffusion, with m1.2 beside the ring metal1 that reaches 0.03 um into the box}
        ring_width_pplus     0.23   {hvi.1 less twice the 0.185 um that Magic grows the thick-oxide marker past a tap, the default width of a p+ ring}
        ring_pitch_max       1.00   {project limit, so the guard-ring check sees no contact gap over 1 um}
        ring_width_max       2.00   {project limit, since the ring holds one line of contacts and a wider tap adds area but no contacts}
        ring_side_max        300.0  {project limit on each side of the box, below the 365 um square n-well ring whose tap Magic's nwell.4 check no longer finds}
        ring_reach_max       1000.0 {project limit on every box coordinate, either side of the cell origin}

        mos_width_min        0.42   {wmin of the kit's MOS devices in sky130A.tcl}
        mos_width_max        14.0   {project limit from LU.2 and LU.3, which want every diffusion within 15 um of a tap, and the tap runs below the fingers only (Magic flags a finger from 14.26 um)}
        mos_length_max       20.0   {project limit, so the longest cell (a Schmitt trigger with 64 fingers of 20 um on every device) stays under 1.5 minutes in the kit's KLayout deck}
        mos_fingers_max      64     {project limit on fingers or series pairs in one cell}
        mos_column_half      0.145  {half of a 0.29 um metal1 column, over the 0.26 um via1 pad of via.4a}
        mos_bar_gap          0.20   {licon.14 and licon.9 + psd.5a, with the bar contact 0.28 um from the diffusion}
        mos_strap_gap        0.17   {m1.2 between the drain columns and the source strap, with 0.03 um to spare}
        mos_tap_gap          0.60   {difftap.15b, and m1.2 between the source strap and the tap row}

        hrpoly_widths        {0.35 0.69 1.41 2.85 5.73} {widths of the fixed-width rsubcircuit devices}
        hrpoly_length_min    0.50   {lmin of the kit resistor devices}
        hrpoly_body_min      0.35   {P+ poly.1a, which Magic applies to the body length too}
        hrpoly_spacing       0.21   poly.2
        hrpoly_end_contact   2.16   {licon.1c + 2 * li.5}
        hrpoly_to_diff       0.48   poly.9
        hrpoly_length_delta  0.16   {extracted l = drawn body + 0.16}
        hrpoly_unit_max      10.0   {project limit on the unit, so the longest column is 640 um}
        hrpoly_units_max     64     {project limit on the units of one segment or dummy}
        hrpoly_segments_max  64     {project limit on segments in one array}
    } {
        dict set rules $key [list $value $rule]
    }
}

# Look up a rule value in um
proc olitrip::rule {key} {
    variable rules
    if {![dict exists $rules $key]} {
        error "olitrip: no rule named '$key'"
    }
    return [lindex [dict get $rules $key] 0]
}

# Look up the name of the rule behind a value
proc olitrip::rule_name {key} {
    variable rules
    if {![dict exists $rules $key]} {
        error "olitrip: no rule named '$key'"
    }
    return [lindex [dict get $rules $key] 1]
}
