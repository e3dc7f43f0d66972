magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 380 222 854
<< pwell >>
rect 0 0 184 380
<< poly >>
rect 40 20 70 100
<< locali >>
rect 0 -17 29 17
rect 63 -17 184 17
rect 0 799 29 833
rect 63 799 184 833
<< viali >>
rect 29 -17 63 17
rect 29 799 63 833
<< metal1 >>
rect 0 -48 184 -17
rect 0 -17 29 17
rect 63 -17 184 17
rect 0 17 184 48
rect 0 768 184 799
rect 0 799 29 833
rect 63 799 184 833
rect 0 833 184 864
<< labels >>
rlabel metal1 0 -48 184 48 0 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 0 768 184 864 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 816
string LEFclass CORE
string MASKHINTS_NSDM 0 0 184 380
string MASKHINTS_PSDM 0 380 184 816
string MASKHINTS_HVTP 0 380 184 816
<< end >>
