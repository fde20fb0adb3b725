# lengths in um
namespace eval ::dulvar::template {

    # row and site
    variable row_height 3.33
    variable site_width 0.48
    variable site_name  dulvar_site

    # routing grid: met1 tracks in y, met2 (and li1 pin) tracks in x
    variable met1_pitch  0.37
    variable met1_offset 0.185
    variable met2_pitch  0.48
    variable met2_offset 0.24
    variable first_track 1
    variable last_track  7

    # rails, centred on the cell edges
    variable rail_met1_width 0.48
    variable rail_li1_width  0.17

    # well and implant edge, shared by every cell
    variable well_edge 1.665
    variable well_overhang 0.19
    variable implant_overhang 0.19

    # devices
    variable gate_length 0.15
    variable min_width 0.42
    variable min_width_nfet 0.36
    variable nfet_model sky130_fd_pr__nfet_01v8
    variable pfet_model sky130_fd_pr__pfet_01v8
    variable pfet_hvt_model sky130_fd_pr__pfet_01v8_hvt

    # diffusion strips: nfets stand on n_bottom, pfets hang from p_top
    variable n_bottom 0.235
    variable p_top    3.095
    variable diff_edge_margin 0.135

    # design rules that set the spacing of columns
    variable diff_spacing 0.27
    variable diff_overhang 0.25
    variable poly_endcap 0.13
    variable poly_width 0.15
    variable poly_spacing 0.21
    variable poly_to_diff 0.075
    variable contact_size 0.17
    variable contact_spacing 0.17
    variable contact_to_gate 0.055
    variable diff_contact_end 0.04
    variable diff_contact_side 0.06
    variable poly_contact_enclosure 0.05
    variable poly_contact_end 0.08
    variable poly_contact_to_ndiff 0.19
    variable poly_contact_to_pdiff 0.235
    variable npc_enclosure 0.1
    variable npc_spacing 0.27
    variable npc_to_gate 0.09
    variable li1_width 0.17
    variable li1_spacing 0.17
    variable li1_contact_end 0.08
    variable mcon_size 0.17
    variable met1_width 0.14
    variable met1_spacing 0.14
    variable met1_mcon_enclosure 0.03
    variable met1_mcon_end 0.06
    variable tap_width 0.17
    variable tap_contact_end 0.12
    variable tap_to_nwell 0.13
    variable nwell_enclosure 0.18
    variable ndiff_to_nwell 0.34
    variable implant_enclosure 0.125
    variable implant_spacing 0.38
}
