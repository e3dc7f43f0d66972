# ---------------------------------------------------------------------------
# ag12t.tcl  template table of the ag12t 12-track library
# ---------------------------------------------------------------------------

# Kit
dict set template tech             sky130A             ;# name, Magic tech file of the kit

# Frame
dict set template height           4.08                ;# um, 12 tracks of 0.34 um
dict set template site_name        ag12t_site          ;# name, LEF SITE
dict set template site_width       0.46                ;# um, LEF SITE
dict set template site_symmetry    Y                   ;# LEF SITE
dict set template site_class       CORE                ;# LEF SITE

# Rails
dict set template rail_layer       metal1              ;# Magic type
dict set template rail_width       0.48                ;# um, VGND on y = 0, VPWR on y = height
dict set template li_rail_width    0.17                ;# um, li1 under each rail
dict set template rail_via_x       {0.23 0.46}         ;# um, offset and pitch of rail mcons

# Pins and access
dict set template pin_layer        locali              ;# Magic type of signal pins
dict set template access_x         {0.23 0.46}         ;# um, offset and pitch, vertical tracks
dict set template access_y         {0.17 0.34}         ;# um, offset and pitch, metal1 tracks
dict set template via_size         0.17                ;# um, mcon
dict set template via_li_enclosure 0                   ;# um, li1 around mcon
dict set template via_m1_enclosure {0.03 0.06}         ;# um, metal1 around mcon, short and long sides
dict set template m1_spacing       0.14                ;# um, metal1 pad to other metal1

# Wells and implants
dict set template nwell_bottom     1.90                ;# um, fixed by inv_1 and tap_1
dict set template nwell_top        4.27                ;# um, fixed by inv_1 and tap_1
dict set template nwell_overhang   0.19                ;# um, past each side, fixed by tap_1
dict set template nsdm_top         1.90                ;# um, fixed by inv_1
dict set template psdm_bottom      1.90                ;# um, fixed by inv_1
dict set template hvtp_bottom      1.90                ;# um, fixed by inv_1
dict set template implant_enclosure 0.125              ;# um, kit rules nsdm/psdm enclosure of diffusion
dict set template implant_width    0.38                ;# um, kit rules nsdm.2 psdm.2 hvtp.1
dict set template hvtp_enclosure   0.18                ;# um, Magic grows pfethvt by this for HVTP

# Join keep-outs, half the least spacing of each layer
# A poly contact carries a nitride cut 0.1 um wider, whose spacing is 0.27 um.
dict set template edge_keepout     {alldifflv 0.135 poly 0.105 polycont 0.235 locali 0.085 metal1 0.07 metal2 0.07} ;# um, kit rules diff/tap.3 poly.2 npc.2 li.3 m1.2 m2.2

# Taps
dict set template tap_cell         ag12t_tap_1         ;# cell name
dict set template tap_pitch        28.0                ;# um, tap to tap in a row
dict set template tap_reach        {tech LU.2 LU.3}    ;# um, read from the Magic tech file rule text
dict set template grid             {tech gridlimit}    ;# um, read from the Magic tech file
