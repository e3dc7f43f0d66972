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
rect 0 0 92 380
<< locali >>
rect 0 799 29 833
rect 63 799 92 833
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
rlabel pwell 0 60 20 80 0 VNB
port 2 nsew ground bidirectional
rlabel nwell 0 720 20 740 0 VPB
port 3 nsew power bidirectional
rlabel metal1 0 768 92 864 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 816
string generator cells/ag12t_fill_1/ag12t_fill_1.tcl
string LEFclass CORE SPACER
string LEFsite ag12t_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 92 380
string MASKHINTS_PSDM 0 380 92 816
string MASKHINTS_HVTP 0 380 92 816
<< end >>
