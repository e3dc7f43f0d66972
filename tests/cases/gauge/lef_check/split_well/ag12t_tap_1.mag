magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2114 1352 2124
rect -1298 -880 1390 2114
rect -1260 -1308 1352 -880
<< nwell >>
rect -38 380 130 854
<< pwell >>
rect 0 0 92 60
rect 0 90 92 380
<< psubdiff >>
rect 29 241 63 275
rect 29 173 63 207
rect 29 105 63 139
<< nsubdiff >>
rect 29 683 63 711
rect 29 615 63 649
rect 29 547 63 581
rect 29 485 63 513
<< psubdiffcont >>
rect 29 207 63 241
rect 29 139 63 173
<< nsubdiffcont >>
rect 29 649 63 683
rect 29 581 63 615
rect 29 513 63 547
<< locali >>
rect 0 799 29 833
rect 63 799 92 833
rect 17 683 75 799
rect 17 649 29 683
rect 63 649 75 683
rect 17 615 75 649
rect 17 581 29 615
rect 63 581 75 615
rect 17 547 75 581
rect 17 513 29 547
rect 63 513 75 547
rect 17 493 75 513
rect 17 241 75 267
rect 17 207 29 241
rect 63 207 75 241
rect 17 173 75 207
rect 17 139 29 173
rect 63 139 75 173
rect 17 17 75 139
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 799 63 833
rect 29 -17 63 17
<< metal1 >>
rect 0 833 92 864
rect 0 799 29 833
rect 63 799 92 833
rect 0 768 92 799
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
rlabel metal1 0 -48 92 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 0 768 92 864 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 816
string generator cells/ag12t_tap_1/ag12t_tap_1.tcl
string LEFclass CORE WELLTAP
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 92 80 0 300 92 380 0 460 92 736
string MASKHINTS_PSDM 0 80 92 300 0 380 92 460 0 736 92 816
string MASKHINTS_HVTP 0 380 92 816
<< end >>
