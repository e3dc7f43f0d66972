magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 29 273 86 391
rect 0 -48 276 48
rect 0 768 276 864
<< labels >>
rlabel metal1 29 273 86 391 0 A
port 1 nsew clock input
rlabel metal1 0 -48 276 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 768 276 864 0 VPWR
port 3 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 276 816
<< end >>
