# ---------------------------------------------------------------------------
# sky130_fd_sc_hd.tcl  template table of the kit's high-density library
# ---------------------------------------------------------------------------

# The kit's .mag files draw no implants (Magic makes them from the device
# types when it writes GDS), so the implant edges are read from the kit's GDS.
# The tech LEF is libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef.

# Kit
dict set template tech             sky130A             ;# name, Magic tech file of the kit

# Frame
dict set template height           2.72                ;# um, tech LEF SITE unithd SIZE 0.46 BY 2.72
dict set template site_name        unithd              ;# name, tech LEF SITE, and LEFsite of the kit's .mag files
dict set template site_width       0.46                ;# um, tech LEF SITE unithd
dict set template site_symmetry    Y                   ;# tech LEF SITE unithd
dict set template site_class       CORE                ;# tech LEF SITE unithd

# Rails
dict set template rail_layer       metal1              ;# Magic type, rails of every kit .mag
dict set template rail_width       0.48                ;# um, metal1 -0.24 to 0.24 and 2.48 to 2.96 in inv_1.mag
dict set template li_rail_width    0.17                ;# um, locali -0.085 to 0.085 in inv_1.mag
dict set template rail_via_x       {0.23 0.46}         ;# um, offset and pitch of the rail viali in inv_1.mag

# Pins and access
dict set template pin_layer        locali              ;# Magic type, signal ports of inv_1.mag and nand2_1.mag
dict set template access_x         {0.23 0.46}         ;# um, offset and pitch, tech LEF li1 OFFSET and PITCH in x
dict set template access_y         {0.17 0.34}         ;# um, offset and pitch, tech LEF met1 OFFSET and PITCH
dict set template via_size         0.17                ;# um, tech LEF mcon WIDTH (Mcon 1)
dict set template via_li_enclosure 0                   ;# um, tech LEF mcon ENCLOSURE BELOW (Mcon 4)
dict set template via_m1_enclosure {0.03 0.06}         ;# um, tech LEF mcon ENCLOSURE ABOVE (Met1 4, Met1 5)
dict set template m1_spacing       0.14                ;# um, tech LEF met1 SPACINGTABLE WIDTH 0 (Met1 2)

# Wells and implants
dict set template nwell_bottom     1.305               ;# um, nwell of inv_1, nand2_1, dfxtp_1 and tapvpwrvgnd_1.mag
dict set template nwell_top        2.91                ;# um, same cells
dict set template nwell_overhang   0.19                ;# um, past each side, same cells
dict set template nsdm_top         1.015               ;# um, GDS 93/44 of inv_1, nand2_1 and dfxtp_1 (dlclkp_1 1.145)
dict set template psdm_bottom      1.355               ;# um, GDS 94/20 of inv_1, nand2_1 and dfxtp_1 (buf_1 1.42)
dict set template hvtp_bottom      1.25                ;# um, GDS 78/44 of inv_1, nand2_1 and dfxtp_1, up to 2.72
dict set template implant_enclosure 0.125              ;# um, Magic tech cifoutput baseNSDM and basePSDM, 125
dict set template implant_width    0.38                ;# um, Magic tech cifoutput bridge 380 of NSDM, PSDM and HVTP
dict set template hvtp_enclosure   0.18                ;# um, Magic tech cifoutput HVTP grow 180

# Join keep-outs, half the least spacing of each layer
# The kit draws its nitride cut as a band across the whole cell width, so its
# poly contacts sit nearer the sides than this keep-out and are reported.
dict set template edge_keepout     {alldifflv 0.135 poly 0.105 polycont 0.235 locali 0.085 metal1 0.07 metal2 0.07} ;# um, kit rules diff/tap.3 poly.2 npc.2 li.3 m1.2 m2.2

# Taps
# The platform runs tapcell -distance 14, which OpenROAD snaps down to 13.8 um
# (30 sites) and doubles in every inner row of its checkerboard.
dict set template tap_cell         sky130_fd_sc_hd__tapvpwrvgnd_1 ;# cell name, TAP_CELL_NAME of the sky130hd platform
dict set template tap_pitch        27.6                ;# um, tap to tap in an inner row, platforms/sky130hd/tapcell.tcl
dict set template tap_reach        {tech LU.2 LU.3}    ;# um, read from the Magic tech file rule text
dict set template grid             {tech gridlimit}    ;# um, read from the Magic tech file
